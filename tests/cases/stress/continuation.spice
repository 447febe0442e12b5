* Continued lines, params: tails, spaced parameters and elements that hold no MOS.
.subckt driver
+ IN
* a comment between continued lines
+ OUT VSS params: level=1.5 width = 2u
xm1 OUT IN VSS VSS
+ sg13_hv_nmos w={ width } l=0.6u ng=1 m=1 $ gate from the port
xm2 OUT
+ HIGH
+ VSS VSS sg13_hv_nmos params: w=1u l = 0.6u
vhigh HIGH VSS pwl(0 0 1u {level} 2u 0 4u 0)
again IN
+ GAINED amp
.model amp gain(gain=0.5)
rgained GAINED VSS 10k
.ends driver

* STIMULI
va a 0 pwl(0 0 3u 1.9 4u 0)
vb b 0 pwl(0 0 2u 2.2 4u 0)

xd1 a y 0 driver params: level=2.4
xd2 b
+ z gnd driver level=1.2
