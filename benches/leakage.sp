Aitset leakage into the timing node, long range, switch off

* The supply comes up in 10 us and the deck starts from all nodes at 0 V:
* the operating point with the supply already up did not converge at ss,
* 0 C and 1.08 V, not even through ngspice's transient fallback.
VSUP vdd 0 pwl(0 0 10u {vdd})
* RANGE strapped to the supply through 1 kOhm: the long range
RRNG vdd range 1k

* clear released, supply good
RCLRN vdd clrn 1k
VCLR clrsrc 0 0
RCLR clrsrc clr 1k
RGOOD vdd good 1k

* TNODE follows the supply up, then from 200 us steps down from VDD to
* 0.3 VDD in 70 steps of 0.01 VDD, one every 20 us, each with a 1 us edge.
* A transient, not a DC sweep: the trigger on TNODE flips on the way, and a
* DC sweep through its fold converged only through ngspice's fallbacks, to
* points that disagreed with each other by picoamperes. Each step is read
* 1 us before the next edge, 18 us after its own, when the trigger's nodes
* have settled and no charge moves through the capacitances on TNODE. The
* steps are a ramp of 0.01 per 20 us plus a sawtooth that repeats every
* 20 us, both piecewise linear so that the simulator knows every corner.
VRAMP share mid pwl(0 1 200u 1 1600u 0.3)
VSAW mid 0 pwl(0 0 1u -9.5m 20u 0) r=0 td=200u
* The stage-3 output unit is the charge current itself, so it hangs on its own
* zero-volt source and is taken out of the figure.
ET tnode 0 vol='v(share)*v(vdd)'
VCH tnode ich 0

XBIAS vdd 0 nb aitset_bias
XDIV vdd 0 nb range ich pb ng3h aitset_divider
XTIMER vdd 0 tnode clrn aitset_timer
XSCHMITT vdd 0 tnode good clr nb pb ng3h reset_n aitset_schmitt
XLOAD load_out reset_n vdd 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
* largest step 0.5 us: each 1 us edge gets at least two points
tran 0.5u 1.6m 0 0.5u
let iw = -(i(et) + i(vch))
let n = 71
let tn = vector(n)
let il = vector(n)
let k = 0
while k < n
  let ts = 200u + k*20u - 1u
  meas tran vt find v(tnode) at=$&ts
  meas tran vi find iw at=$&ts
  let j = n - 1 - k
  let tn[j] = vt
  let il[j] = vi
  let k = k + 1
end
* the 71 readings in a plot of their own, one row each, TNODE rising
setplot new
let tnode = tran1.tn
let ileak = tran1.il
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sweep.txt tnode ileak
.endc
.end
