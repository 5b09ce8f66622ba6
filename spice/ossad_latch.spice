* ==============================================================================
* ossad_latch.spice : preamp, StrongARM and SR latch comparator
* ==============================================================================

.subckt ossad_latch VDDA VSSA INP INN IBIAS STROBE EN Q

* ------------------------------------------------------------------------------
* Enable and strobe gating
* ------------------------------------------------------------------------------
* Standard PMOS are never shorter than 0.3 um in this cell. At 0.15 um they
* leak about 50 nA/um at ff, 85 C, against a few pA/um at 0.3 um.

* CKB = NAND(STROBE, EN), low while evaluating
xck_pa CKB   STROBE VDDA  VDDA sky130_fd_pr__pfet_01v8     w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
xck_pb CKB   EN     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=2    l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
* Each pull-down is one least ring (a 0.28, L 0.15), whose 1.72 um is close
* to the 2 um it replaces.
xck_na CKB   STROBE CKM   VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xck_nb CKM   EN     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Wide standard-threshold diode, so IBIAS stays near 0.4 V at ss, -40 C and
* 1.62 V for the reference's sink. The tail copies it 1:1.
xbias  IBIAS IBIAS  VDDA  VDDA sky130_fd_pr__pfet_01v8     w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xtail  TAIL  IBIAS  VDDA  VDDA sky130_fd_pr__pfet_01v8     w=20   l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58

* EN = 0 lifts the mirror gate to VDDA, so the tail is a standard-threshold
* device with its gate at the rail in every power-down path.
xbias_off IBIAS EN  VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* Input pair
* Four repeated devices a side, 128 um2 of lvt gate each, give sigma of about
* 1.4 mV for the pair. A standard PMOS cannot take a 0.4 V input at ss, -40 C
* and 1.62 V. The n-well goes to VDDA, not TAIL. A well at TAIL carries the
* StrongARM's kick through the drain junctions into TAIL and, through the large
* gate capacitance, onto INP, where it measured 8 mV at tt.
xpa1   DA    INP    TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xpa2   DA    INP    TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xpa3   DA    INP    TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xpa4   DA    INP    TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xpb1   DB    INN    TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xpb2   DB    INN    TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xpb3   DB    INN    TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xpb4   DB    INN    TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58

* Loads
* About 61 kohm a side sets the gain between 4 and 6 over the corners and the
* output level near 0.3 V, which keeps the pair saturated at ff, 85 C with
* 1.7 times the tail current. With the tail off they hold DA and DB at VSSA.
* A gain of 5.8 at ff, 85 C (92 kohm) raised DA and DB to 0.48 V at ss,
* -40 C, where the StrongARM then took 23 to 40 ns to decide.
xra1   DA    DAM    VSSA       sky130_fd_pr__res_high_po   w=0.69 l=64
xra2   DAM   VSSA   VSSA       sky130_fd_pr__res_high_po   w=0.69 l=64
xrb1   DB    DBM    VSSA       sky130_fd_pr__res_high_po   w=0.69 l=64
xrb2   DBM   VSSA   VSSA       sky130_fd_pr__res_high_po   w=0.69 l=64

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
xsa_t  SAT   CKB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=4    l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58

* Standard-threshold input pair, 8 um2 a side, so its offset over the preamp
* gain is about 0.6 mV. An lvt pair of equal offset would kick three times the
* gate charge into DA and DB. It still resolves in 7 to 8 ns at ss, -40 C,
* and in 12 to 14 ns with the drawn wiring.
xsa_ia PA    DA     SAT   VDDA sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xsa_ib PB    DB     SAT   VDDA sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* cross-coupled pairs, lvt for speed at ss, -40 C and 1.62 V
xsa_pa XA    XB     PA    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
xsa_pb XB    XA     PB    VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
* One ring each, a 0.28 with L 0.35, in place of 1/0.15. At ff, 85 C, where
* the preamp gain is 3.9, the StrongARM's share of the offset was 1.5 mV rms
* with 1/0.15, 1.0 mV with every NMOS at the least ring and 0.7 mV with this
* ring, whose gate is 3.5 times the least ring's.
xsa_na XA    XB     VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=2.585 l=0.35 ad=0.078 as=1.43 pd=1.12  ps=10.44
xsa_nb XB    XA     VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=2.585 l=0.35 ad=0.078 as=1.43 pd=1.12  ps=10.44

* Reset to VSSA while CKB is high. The least ring (a 0.28, L 0.15) replaces
* the 0.42 um minimum, which no ring can draw.
xsa_ra PA    CKB    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xsa_rb PB    CKB    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xsa_rc XA    CKB    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xsa_rd XB    CKB    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Equal inverters buffer XA and XB, because an SR latch loads them differently
* in its two states. Unbuffered, that flipped decisions 0.2 mV away from the
* threshold at ff, 85 C.
* The NMOS is the least ring (a 0.28, L 0.15), 4.1 times the 0.42 um minimum,
* so the PMOS grows by as much to hold the threshold. A lower threshold
* would let the losing side's rise during regeneration set both SR inputs.
xbf_pa SAN   XA     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=3.44 l=0.3  ad=1     as=1     pd=7.46  ps=7.46
xbf_na SAN   XA     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xbf_pb SBN   XB     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=3.44 l=0.3  ad=1     as=1     pd=7.46  ps=7.46
xbf_nb SBN   XB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* Q = NAND(SAN, QB)
xsr_p1 Q     SAN    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
xsr_p2 Q     QB     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
* one least ring each (a 0.28, L 0.15), 1.72 in place of 0.84
xsr_n1 Q     SAN    QM    VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xsr_n2 QM    QB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* QB = NAND(SBN, Q, EN), so Q is 0 in power-down
xsr_p3 QB    SBN    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
xsr_p4 QB    Q      VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
xsr_p5 QB    EN     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
* one least ring each (a 0.28, L 0.15), 1.72 in place of 1.26
xsr_n3 QB    SBN    QBM1  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xsr_n4 QBM1  Q      QBM2  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xsr_n5 QBM2  EN     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72 l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

.ends ossad_latch
