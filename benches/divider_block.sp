divider block: reference and charge currents in both ranges
* The charge output ICH sits on a source at half the supply, where TNODE spends
* the timing. A spare n3 unit on NG3H reads the fixed sink current at 0.4 V.
* Prints the long- and short-range charge currents, the fixed sink current and
* the supply current of bias and divider in the short range.
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VRNG rng 0 {vdd}
RRNG rng range 1k
VT t 0 {0.5*vdd}
VH h 0 0.4
XB vdd 0 nb aitset_bias
XD vdd 0 nb range t pb ng3h aitset_divider
XHS h ng3h 0 0 aitset_n3
.control
op
let il = -i(vt)*1e12
let ih = -i(vh)*1e12
echo "long_pa = $&il"
echo "fixed_sink_pa = $&ih"
alter VRNG dc=0
op
let is = -i(vt)*1e12
echo "short_pa = $&is"
let iq = -i(vsup)*1e9
echo "iq_na = $&iq"
.endc
.end
