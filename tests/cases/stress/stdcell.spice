* A kit standard cell at the top level, with its transistors taken from the kit.
vdvdd dvdd 0 1.2
va a 0 pwl(0 0 1u 1.3 2u 0 4u 0)
xbuf y a dvdd 0 sg13g2_buf_1
