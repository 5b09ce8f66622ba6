* ==============================================================================
* ossad_latch_nmos.spice : NMOS-input comparator for inputs near 1.2 V
* ==============================================================================

.subckt ossad_latch_nmos VDDA VSSA INP INN IBIAS STROBE EN Q

* ------------------------------------------------------------------------------
* Enable and strobe gating
* ------------------------------------------------------------------------------
* Standard PMOS are never shorter than 0.3 um in this cell, for leakage at
* ff, 85 C.

* CKB = NAND(STROBE, EN)
xck_pa CKB   STROBE VDDA  VDDA sky130_fd_pr__pfet_01v8     w=2     l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
xck_pb CKB   EN     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=2     l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
* 1 ring, a 0.28, L 0.15
xck_na CKB   STROBE CKM   VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
* 1 ring, a 0.28, L 0.15
xck_nb CKM   EN     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* CK high while evaluating
xck_p  CK    CKB    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=4     l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58
* 1 ring, a 0.28, L 0.15
xck_n  CK    CKB    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* ENB for the NMOS mirror's clamp
xen_p  ENB   EN     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84  l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
* 1 ring, a 0.28, L 0.15
xen_n  ENB   EN     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* PMOS diode for the reference's sink, as in the base comparator
xbias  IBIAS IBIAS  VDDA  VDDA sky130_fd_pr__pfet_01v8     w=20    l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xbias_off IBIAS EN  VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.42  l=0.3  ad=0.12  as=0.12  pd=1.42  ps=1.42

* A quarter of the reference turns into the NMOS diode, which the tail copies
* four times, so the extra branch costs 2.5 uA.
xcopy  NB    IBIAS  VDDA  VDDA sky130_fd_pr__pfet_01v8     w=5     l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58
* 1 ring, a 2, L 2
xnb    NB    NB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=16.925 l=2   ad=4     as=7.253 pd=8     ps=50.6

* EN = 0 clamps the mirror gate to VSSA. Left to the diode, it decays only
* slowly through subthreshold current and the tail would still carry tens
* of nA a microsecond after power-down.
* 1 ring, a 0.28, L 0.15
xnb_off NB   ENB    VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* Tail, 10 uA at tt
* 4 rings, a 2, L 2
xtail1 TAIL  NB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=16.925 l=2   ad=4     as=7.253 pd=8     ps=50.6
xtail2 TAIL  NB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=16.925 l=2   ad=4     as=7.253 pd=8     ps=50.6
xtail3 TAIL  NB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=16.925 l=2   ad=4     as=7.253 pd=8     ps=50.6
xtail4 TAIL  NB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=16.925 l=2   ad=4     as=7.253 pd=8     ps=50.6

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* Input pair
* Two rings a side give W/L of 26 at 5 uA, near weak inversion, for the
* most gain the load's 0.3 V drop allows. Standard threshold keeps TAIL
* above 0.4 V at ss, -40 C with the inputs at 1.2 V. Vth sigma is about
* 0.45 mV a side.
* 2 rings a side, a 3, L 1.5
xpa1   DP    INP    TAIL  VSSA sky130_fd_pr__nfet_01v8     w=19.35 l=1.5  ad=9     as=7.253 pd=12    ps=50.6
xpa2   DP    INP    TAIL  VSSA sky130_fd_pr__nfet_01v8     w=19.35 l=1.5  ad=9     as=7.253 pd=12    ps=50.6
xpb1   DN    INN    TAIL  VSSA sky130_fd_pr__nfet_01v8     w=19.35 l=1.5  ad=9     as=7.253 pd=12    ps=50.6
xpb2   DN    INN    TAIL  VSSA sky130_fd_pr__nfet_01v8     w=19.35 l=1.5  ad=9     as=7.253 pd=12    ps=50.6

* Loads
* About 61 kohm a side drops 0.3 V at tt, so the StrongARM's inputs sit
* near VDDA - 0.3 V. With the tail off they hold DP and DN at VDDA.
xra1   VDDA  DPM    VSSA       sky130_fd_pr__res_high_po   w=0.69  l=64
xra2   DPM   DP     VSSA       sky130_fd_pr__res_high_po   w=0.69  l=64
xrb1   VDDA  DNM    VSSA       sky130_fd_pr__res_high_po   w=0.69  l=64
xrb2   DNM   DN     VSSA       sky130_fd_pr__res_high_po   w=0.69  l=64

* Gate capacitors hold DP and DN against the StrongARM's clock edges, which
* otherwise swing them by 0.5 V and kick INP through the pair's Cgd.
* 1 ring each, a 1, L 1, drain and source at VSSA
xca    VSSA  DP     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=8.425 l=1    ad=1     as=3.773 pd=4     ps=26.6
xcb    VSSA  DN     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=8.425 l=1    ad=1     as=3.773 pd=4     ps=26.6

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
* The preamp inverts, so DN drives side A. INP above INN pulls XA low,
* which sets Q.

* 1 ring, a 0.5, L 0.5
xsa_t  SAT   CK     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=4.175 l=0.5  ad=0.25  as=2.033 pd=2     ps=14.6

* Input pair, small rings for a fast decision and a light load on DP, DN: its
* threshold mismatch is divided by the preamp's gain (about 8 at tt, by hand:
* gm 0.14 mS into 61 kohm). What is left adds to the residual offset after
* trim, since the search decides through this comparator; the offset bench's
* mismatch samples include it.
* 1 ring each, a 0.5, L 0.5
xsa_ia PA    DN     SAT   VSSA sky130_fd_pr__nfet_01v8     w=4.175 l=0.5  ad=0.25  as=2.033 pd=2     ps=14.6
xsa_ib PB    DP     SAT   VSSA sky130_fd_pr__nfet_01v8     w=4.175 l=0.5  ad=0.25  as=2.033 pd=2     ps=14.6

* cross-coupled pairs
* 1 ring each, a 0.28, L 0.35
xsa_na XA    XB     PA    VSSA sky130_fd_pr__nfet_01v8_lvt w=2.585 l=0.35 ad=0.078 as=1.43  pd=1.12  ps=10.44
xsa_nb XB    XA     PB    VSSA sky130_fd_pr__nfet_01v8_lvt w=2.585 l=0.35 ad=0.078 as=1.43  pd=1.12  ps=10.44
xsa_pa XA    XB     VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
xsa_pb XB    XA     VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58

* Precharge to VDDA while CK is low
xsa_ra PA    CK     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa_rb PB    CK     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa_rc XA    CK     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa_rd XB    CK     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=1     l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Equal inverters buffer XA and XB, because an SR latch loads them
* differently in its two states. The first inverter's threshold sits low
* (weak PMOS against a least ring), so the losing side's dip during
* regeneration does not set both SR inputs.
xb1_pa SA    XA     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84  l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
xb1_pb SB    XB     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84  l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
* 1 ring each, a 0.28, L 0.15
xb1_na SA    XA     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xb1_nb SB    XB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

xb2_pa SAN   SA     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=3.44  l=0.3  ad=1     as=1     pd=7.46  ps=7.46
xb2_pb SBN   SB     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=3.44  l=0.3  ad=1     as=1     pd=7.46  ps=7.46
* 1 ring each, a 0.28, L 0.15
xb2_na SAN   SA     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xb2_nb SBN   SB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* Q = NAND(SAN, QB)
xsr_p1 Q     SAN    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84  l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
xsr_p2 Q     QB     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84  l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
* 1 ring each, a 0.28, L 0.15
xsr_n1 Q     SAN    QM    VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xsr_n2 QM    QB     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* QB = NAND(SBN, Q, EN), so Q is 0 in power-down
xsr_p3 QB    SBN    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84  l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
xsr_p4 QB    Q      VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84  l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
xsr_p5 QB    EN     VDDA  VDDA sky130_fd_pr__pfet_01v8     w=0.84  l=0.3  ad=0.24  as=0.24  pd=2.26  ps=2.26
* 1 ring each, a 0.28, L 0.15
xsr_n3 QB    SBN    QBM1  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xsr_n4 QBM1  Q      QBM2  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
xsr_n5 QBM2  EN     VSSA  VSSA sky130_fd_pr__nfet_01v8     w=1.72  l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

.ends ossad_latch_nmos
