bias block
VDD vdd 0 {vdd}
X1 vdd 0 nb aitset_bias
.control
op
print v(nb)
let ir = (v(vdd)-v(nb))
print ir
echo "nb_v = $&v(nb)"
.endc
.end
