* coqladder top level

* ANALOG SIGNAL PATH
* Ladder, divider, bias, buffer, output switch and drive-rail clamp with their
* switch gates as ports. VDRV is the clamp's output. The DC and AC benches drive
* the gates straight from it, which is exactly the level shifters' static output,
* and hold RUN high. The loop closes at BUF, so the output switch sits outside it.
* RUN, VN, VP and BUF connect the supervisor in coqladder_core.
.subckt coqladder_analog VDD VSS VREF REF_ON0 REF_ON1 REF_ON2 REF_ON3 REF_ON4 REF_ON5 REF_ON6 REF_ON7
+ GND_ON0 GND_ON1 GND_ON2 GND_ON3 GND_ON4 GND_ON5 GND_ON6 GND_ON7 RANGE_ON BYPASS_ON
+ TRACK_ON TRACK_OFF PARK_ON VDRV VOUT RUN VN VP BUF
xladder VREF LADDER REF_ON0 REF_ON1 REF_ON2 REF_ON3 REF_ON4 REF_ON5 REF_ON6 REF_ON7
+ GND_ON0 GND_ON1 GND_ON2 GND_ON3 GND_ON4 GND_ON5 GND_ON6 GND_ON7 VDRV VSS r2r_core
xdivider BUF FB RANGE_ON BYPASS_ON VSS gain_divider
xbias VDD VSS IBIAS RUN VN VP bias_ref
xbuffer LADDER FB BUF IBIAS VDD VSS buffer_amp
xswitch BUF VOUT TRACK_ON TRACK_OFF PARK_ON VDRV VDD VSS out_switch
xclamp VDD VREF VDRV VSS drv_clamp

* wire estimates between blocks: 300 um of ladder output and 500 um of VOUT
cwladder LADDER VSS 30f
cwout VOUT VSS 50f
.ends coqladder_analog

* ANALOG CORE WITH ITS DRIVERS
* Q0..Q7, QRANGE, QTRACK and QPARK_N are the register outputs at DVDD level. The
* shifters and the monitor run from the clamp's rail VDRV. READY is the supervisor's
* ready at DVDD level, which dac_ctrl ANDs with its synchronised reset.
.subckt coqladder_core VDD DVDD VSS VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QRANGE QTRACK QPARK_N VOUT READY

* SUPPLY SUPERVISOR
* It runs from VDD alone. Its park acts through the monitor's HOLD while VDRV is up,
* and through its own park path on VOUT and BUF, with the buffer's current cut, when
* VDRV is low or absent. TRIP opens the output switch alone.
xsupervisor VDD VSS VREF VN VP BUF VOUT VPARK TRIP CODE_HOLD RUN SUP_READY SUP_READY_N supervisor
xready SUP_READY SUP_READY_N DVDD VSS READY ready_shifter
xmonitor DVDD VDRV VSS CODE_HOLD TRIP HOLD HOLD_TRACK dvdd_monitor

* level shifters, one per leg and one for the range
xshift0 Q0 HOLD REF_ON0 GND_ON0 DVDD VDRV VSS level_shifter
xshift1 Q1 HOLD REF_ON1 GND_ON1 DVDD VDRV VSS level_shifter
xshift2 Q2 HOLD REF_ON2 GND_ON2 DVDD VDRV VSS level_shifter
xshift3 Q3 HOLD REF_ON3 GND_ON3 DVDD VDRV VSS level_shifter
xshift4 Q4 HOLD REF_ON4 GND_ON4 DVDD VDRV VSS level_shifter
xshift5 Q5 HOLD REF_ON5 GND_ON5 DVDD VDRV VSS level_shifter
xshift6 Q6 HOLD REF_ON6 GND_ON6 DVDD VDRV VSS level_shifter
xshift7 Q7 HOLD REF_ON7 GND_ON7 DVDD VDRV VSS level_shifter
xshiftr QRANGE HOLD RANGE_ON BYPASS_ON DVDD VDRV VSS level_shifter

* output switch controls
* HOLD forces every GND_ON output high, so the park takes the shifter's GND_ON
* from an active-low input: VOUT is parked in reset and while DVDD is absent.
xshiftt QTRACK HOLD_TRACK TRACK_ON TRACK_OFF DVDD VDRV VSS level_shifter
xshiftp QPARK_N HOLD PARK_OFF PARK_ON DVDD VDRV VSS level_shifter

xanalog VDD VSS VREF REF_ON0 REF_ON1 REF_ON2 REF_ON3 REF_ON4 REF_ON5 REF_ON6 REF_ON7
+ GND_ON0 GND_ON1 GND_ON2 GND_ON3 GND_ON4 GND_ON5 GND_ON6 GND_ON7 RANGE_ON BYPASS_ON
+ TRACK_ON TRACK_OFF PARK_ON VDRV VOUT RUN VN VP BUF coqladder_analog
.ends coqladder_core

* WHOLE MACRO WITH ITS REGISTER
.subckt coqladder VDD DVDD VSS VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ RANGE RATE0 RATE1 RATE2 RATE3 LOAD CLK RST_N BUSY READY VOUT
xregister CLK RST_N LOAD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 RANGE
+ RATE0 RATE1 RATE2 RATE3 SUP_READY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QRANGE BUSY TRACK PARK_N READY DVDD VSS
+ dac_ctrl_cosim
xcore VDD DVDD VSS VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QRANGE TRACK PARK_N VOUT SUP_READY coqladder_core
.ends coqladder
