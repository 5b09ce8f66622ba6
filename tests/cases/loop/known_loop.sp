Known loop for the loop bench's double injection
* ==============================================================================
* known_loop.sp : single loop of known gain, broken at FBIN like the top
* ==============================================================================
* The loop bench's sources and control block are appended by the test. Both
* sides of the break carry real impedance, so a lone voltage injection is off.

.param vin = 0.4

.subckt known vin vout fbin
* input network
RINP   vin  inp  1k
CINP   inp  0    1p

* gain stage, 60 dB with its pole at 10 kHz
G1     0    x    inp inn 1m
R1     x    0    1Meg
C1     x    0    15.9155p

* output with 2 kohm source resistance
E2     y    0    x   0   1
RO     y    vout 2k

* switch into the pair's gate
RS     fbin inn  1k
CIN    inn  0    20p
.ends

* The benches reach the top through the wrapper ossad_dut of variant.inc, so
* the known loop sits in a wrapper too, and the bench's probes of
* xdut.xtop.inp and xdut.xtop.inn land on its inputs.
.subckt known_dut vin vout fbin
XTOP   vin  vout fbin known
.ends

RSRC   src  vin  100
XDUT   vin  vout fbin known_dut
RL     vout 0    10k
CL     vout 0    2p
