* coqladder MSB switch on-resistance

.include analog_circuit.spice

vdd vdd 0 {vdd}

.control
* code 128: only the MSB leg is tied to VREF; the switch drop is set against one unit strip of the leg
alter vcode dc = 128
op

* code 127: the MSB leg carries current from the ladder output into its ground switch
alter vcode dc = 127
op
let ref_pct = 100*(op1.v(vref) - op1.v(xdac.xladder.l7))/(op1.v(xdac.xladder.l7) - op1.v(xdac.xladder.m7))
let gnd_pct = 100*v(xdac.xladder.l7)/(v(xdac.xladder.m7) - v(xdac.xladder.l7))

echo "* reference side $&ref_pct %, ground side $&gnd_pct % of R"
let worst = ref_pct
if gnd_pct > ref_pct
  let worst = gnd_pct
end
echo "ron_pct = $&worst"
.endc
.end
