divider block: chain currents in both ranges
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VRNG rng 0 {vdd}
RRNG rng range 1k
VT t 0 {0.5*vdd}
VT9 t9 0 {0.5*vdd}
XB vdd 0 nb aitset_bias
XD vdd 0 nb range t t9 pb ng3 aitset_divider
.control
op
let iref_na = (v(vdd)-v(nb))/8e6*1e9
echo "long_ich_pa = $&i(vt)"
echo "long_ich9_pa = $&i(vt9)"
alter VRNG dc=0
op
echo "short_ich9_pa = $&i(vt9)"
echo "iq_na = $&i(vsup)"
.endc
.end
