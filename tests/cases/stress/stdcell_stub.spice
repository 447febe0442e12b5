* Stand-in for the kit's sg13g2_buf_1, read by ngspice alone when make_raw.py
* writes stdcell.raw. It drives the cell's inner net net1 with a known waveform,
* while the tests hand stress.py the kit's own cell.
.subckt sg13g2_buf_1 X A VDD VSS
vnet1 net1 VSS pwl(0 0.1 3u 1.25 4u 0.1)
rout X VSS 1meg
rin A VSS 1meg
.ends sg13g2_buf_1
