dac_ctrl co-simulation harness: loads, ignored load and reset
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/dac_ctrl_cosim.spice
.option method=gear reltol=1e-4

* SUPPLIES
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vdrv vdrv_s 0 {vdd}
rdrv vdrv_s vdrv 1

* STIMULI
* 10 MHz clock rising at 50 ns + k x 100 ns. The other inputs settle at least
* 50 ns ahead of the edge that takes them. All have 1 ns edges through 1 kOhm.
vclk clk_s 0 pulse(0 {dvdd} 49.5n 1n 1n 49n 100n)
rclk clk_s clk 1k
vrst rst_n_s 0 pwl(0 0 250n 0 251n {dvdd} 2000n {dvdd} 2001n 0 2120n 0 2121n {dvdd})
rrst rst_n_s rst_n 1k
vload load_s 0 pwl(0 0 600n 0 601n {dvdd} 700n {dvdd} 701n 0 1000n 0 1001n {dvdd} 1100n {dvdd} 1101n 0
+ 1400n 0 1401n {dvdd} 1500n {dvdd} 1501n 0 2100n 0 2101n {dvdd} 2400n {dvdd} 2401n 0)
rload load_s load 1k

* codes 165, 60, 255, 15 (not loaded) and 129
vcode0 code0_s 0 pwl(0 0 550n 0 551n {dvdd} 950n {dvdd} 951n 0 1350n 0 1351n {dvdd})
vcode1 code1_s 0 pwl(0 0 1350n 0 1351n {dvdd} 2050n {dvdd} 2051n 0)
vcode2 code2_s 0 pwl(0 0 550n 0 551n {dvdd} 2050n {dvdd} 2051n 0)
vcode3 code3_s 0 pwl(0 0 950n 0 951n {dvdd} 2050n {dvdd} 2051n 0)
vcode4 code4_s 0 pwl(0 0 950n 0 951n {dvdd} 1750n {dvdd} 1751n 0)
vcode5 code5_s 0 pwl(0 0 550n 0 551n {dvdd} 1750n {dvdd} 1751n 0)
vcode6 code6_s 0 pwl(0 0 1350n 0 1351n {dvdd} 1750n {dvdd} 1751n 0)
vcode7 code7_s 0 pwl(0 0 550n 0 551n {dvdd} 950n {dvdd} 951n 0 1350n 0 1351n {dvdd} 1750n {dvdd}
+ 1751n 0 2050n 0 2051n {dvdd})
vrange range_s 0 pwl(0 0 950n 0 951n {dvdd} 1750n {dvdd} 1751n 0 2050n 0 2051n {dvdd})
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k
rcode4 code4_s code4 1k
rcode5 code5_s code5 1k
rcode6 code6_s code6 1k
rcode7 code7_s code7 1k
rrange range_s range 1k

* REGISTER
xreg clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 range 0 0 0 0 dvdd
+ q0 q1 q2 q3 q4 q5 q6 q7 qrange busy track park_n ready dvdd 0 dac_ctrl_cosim

* NEXT STAGE
* the nine level shifters, their switch gates left out
xls0 q0 0 ref0 gnd0 dvdd vdrv 0 level_shifter
xls1 q1 0 ref1 gnd1 dvdd vdrv 0 level_shifter
xls2 q2 0 ref2 gnd2 dvdd vdrv 0 level_shifter
xls3 q3 0 ref3 gnd3 dvdd vdrv 0 level_shifter
xls4 q4 0 ref4 gnd4 dvdd vdrv 0 level_shifter
xls5 q5 0 ref5 gnd5 dvdd vdrv 0 level_shifter
xls6 q6 0 ref6 gnd6 dvdd vdrv 0 level_shifter
xls7 q7 0 ref7 gnd7 dvdd vdrv 0 level_shifter
xlsr qrange 0 refr gndr dvdd vdrv 0 level_shifter

.csparam dvdd_level={dvdd}
.control
save clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 qrange ref0 ref7
tran 100p 2500n 0 1n

* DECODE
let th = 0.5*dvdd_level
let code_out = (v(q0) gt th) + 2*(v(q1) gt th) + 4*(v(q2) gt th) + 8*(v(q3) gt th)
+ + 16*(v(q4) gt th) + 32*(v(q5) gt th) + 64*(v(q6) gt th) + 128*(v(q7) gt th)
let range_out = v(qrange) gt th

* AFTER RESET RELEASE, BEFORE ANY LOAD
meas tran code_reset find code_out at=590n
meas tran range_reset find range_out at=590n

* LOADS
meas tran code_load1 find code_out at=750n
meas tran range_load1 find range_out at=750n
meas tran code_load2 find code_out at=1150n
meas tran range_load2 find range_out at=1150n
meas tran code_load3 find code_out at=1550n
meas tran range_load3 find range_out at=1550n

* CODE CHANGED WITH LOAD LOW
meas tran code_no_load find code_out at=1950n
meas tran range_no_load find range_out at=1950n

* ASYNCHRONOUS RESET, THEN TWO EDGES OF SYNCHRONOUS RELEASE
meas tran code_in_reset find code_out at=2090n
meas tran range_in_reset find range_out at=2090n
meas tran code_releasing find code_out at=2300n
meas tran code_load4 find code_out at=2450n
meas tran range_load4 find range_out at=2450n

* TIMING
meas tran t_clk_load1 when v(clk)=th rise=1 from=640n
meas tran t_q0_load1 when v(q0)=th rise=1 from=640n
meas tran t_rst when v(rst_n)=th fall=1 from=1900n
meas tran t_q7_reset when v(q7)=th fall=1 from=1900n
let clk_to_q_ns = (t_q0_load1 - t_clk_load1)*1e9
let reset_to_q_ns = (t_q7_reset - t_rst)*1e9
echo "clk_to_q_ns = $&clk_to_q_ns"
echo "reset_to_q_ns = $&reset_to_q_ns"
.endc
.end
