Known answer for the fold bench's recovery measure
* ==============================================================================
* fold_known.sp : fold.sp's recovery lines on folding nodes of known shape
* ==============================================================================
* F1 and F2 are sources whose recovery is known in closed form:
*   after the edge at 1.002 us, F1 = 1.3 - 0.1 exp(-t'/10n) leaves the 5 mV
*   band last at 10n ln(20) = 29.96 ns, F2 = 1.3 + 0.02 exp(-t'/20n) at
*   20n ln(4) = 27.73 ns, so the rise figure is 29.96 ns;
*   after the edge at 4.002 us, F1 is flat and F2 = 1.3 - 0.2 exp(-t'/5n)
*   leaves it at 5n ln(40) = 18.44 ns.
* The measure takes the last 0.2 ns sample out of the band, so it reads up to
* one step early. The lines between the two markers are fold.sp's, which
* tests/test_fold_known.py checks before it runs this deck.

B1 f1 0 v = time < 1.002u ? 1.3 : 1.3 - 0.1*exp(-(time-1.002u)/10n)
B2 f2 0 v = time < 1.002u ? 1.3 : (time < 4.002u ? 1.3 + 0.02*exp(-(time-1.002u)/20n) : 1.3 - 0.2*exp(-(time-4.002u)/5n))
R1 f1 0 1k
R2 f2 0 1k

.control
set num_threads=1
tran 0.2n 7u 0 0.2n
let f1 = v(f1)
let f2 = v(f2)

* -- recovery measure (tests/cases/fold_known.sp holds the same lines) --
* settled values, 0.1 us before each next edge
meas tran f1_hi find f1 at=3.9u
meas tran f2_hi find f2 at=3.9u
meas tran f1_lo find f1 at=6.9u
meas tran f2_lo find f2 at=6.9u

* windows after the rising and the falling edge
let wr = (time gt 1.002u) * (time lt 3.9u)
let wf = (time gt 4.002u) * (time lt 6.9u)

* last time out of the 5 mV band, after each edge
let outr = ((abs(f1 - f1_hi) gt 5m) + (abs(f2 - f2_hi) gt 5m)) gt 0
let outf = ((abs(f1 - f1_lo) gt 5m) + (abs(f2 - f2_lo) gt 5m)) gt 0
let tr = vecmax(time * outr * wr) - 1.002u
let tf = vecmax(time * outf * wf) - 4.002u
let fold_recover_rise_ns = 1e9 * tr
let fold_recover_fall_ns = 1e9 * tf
let fold_recover_ns = fold_recover_rise_ns
if fold_recover_fall_ns > fold_recover_rise_ns
  let fold_recover_ns = fold_recover_fall_ns
end
* -- end of recovery measure --

echo "fold_recover_rise_ns = $&fold_recover_rise_ns"
echo "fold_recover_fall_ns = $&fold_recover_fall_ns"
.endc
.end
