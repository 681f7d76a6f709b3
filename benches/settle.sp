settle  Buffer settling at the falling CLKd2 edge after full-scale steps

.include ../circuit/thadrz.spice

*------------------------------------------------------------------------------
* Supplies, references, bias
*------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 1
crefp refp 0 100n
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 1
crefn refn 0 100n
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
dclamp ibias bias_supply clamp
.model clamp d(is=1e-14)

*------------------------------------------------------------------------------
* Clock
*------------------------------------------------------------------------------
* Seven normal periods, then a stretched one, a normal one and a second
* stretched one. The stretched periods hold CLK high for 150 ns, so that the
* outputs reach their final values before CLKd2 falls.
vclk clk_source 0 pwl(0 0
+ 50n 0 50.5n {vdd} 100n {vdd} 100.5n 0 150n 0 150.5n {vdd} 200n {vdd} 200.5n 0
+ 250n 0 250.5n {vdd} 300n {vdd} 300.5n 0 350n 0 350.5n {vdd} 400n {vdd} 400.5n 0
+ 450n 0 450.5n {vdd} 500n {vdd} 500.5n 0 550n 0 550.5n {vdd} 600n {vdd} 600.5n 0
+ 650n 0 650.5n {vdd} 700n {vdd} 700.5n 0 750n 0 750.5n {vdd} 900n {vdd} 900.5n 0
+ 950n 0 950.5n {vdd} 1000n {vdd} 1000.5n 0 1050n 0 1050.5n {vdd} 1200n {vdd} 1200.5n 0)
rclk clk_source clk 50

*------------------------------------------------------------------------------
* Codes
*------------------------------------------------------------------------------
* Periods start at falling CLK, and the selects change with that edge, as
* the data register's do. Codes alternate between 0 and 1023 up to period 6,
* and periods 4 (code 0) and 5 (code 1023) are measured. The stretched
* periods 7 (code 0) and 9 (code 1023) give the final values. Each repeats
* the code of the period before it, so its sample phase starts from its own
* output and leaves no residue of a full-scale step. A final value that
* followed the other code, as the measured periods do, would carry the same
* sample-phase residue and cancel it.
vcode code_source 0 pwl(0 0
+ 100n 0 100.5n {vdd} 200n {vdd} 200.5n 0 300n 0 300.5n {vdd} 400n {vdd} 400.5n 0
+ 500n 0 500.5n {vdd} 600n {vdd} 600.5n 0 900n 0 900.5n {vdd})
rcode code_source code 50
xinvert code 0 0 vdd vdd code_b sky130_fd_sc_hd__inv_4
vlow low 0 0
vhigh high 0 {vdd}

*------------------------------------------------------------------------------
* Core, trims at mid-code
*------------------------------------------------------------------------------
xdut vdd 0 refp refn ibias clk outp outn low cmp
+ low code code code code code code code code code code code code
+ low code_b code_b code_b code_b code_b code_b code_b code_b code_b code_b code_b code_b
+ low low low high low low low high low low low high
+ low low low high low low low high low low low high
+ thadrz_core
cloadp outp 0 2p
cloadn outn 0 2p

* Gear integration, since the trapezoidal rule rang at clock breakpoints.
* Steps of 0.5 ns left errors of 0.7 mV between periods; 0.1 ns steps
* bring that under 0.1 mV.
* Gmin and source stepping are skipped. Newton iteration fails on the whole
* core, and the true gmin stepping that follows can return a point that is
* no solution (cell outputs near mid-supply, up to 1 A from VDD), so the
* operating point comes from ngspice's transient start instead.
.option klu bypass=1 method=gear gminsteps=0 srcsteps=0
.tran 0.1n 1210n

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
* Levels are read 0.5 ns before CLK falls, which starts the falling CLKd2
* edge. The clock edge itself moves the high output by about 2 mV at ss_hot
* before CLKd2 has fallen, alike in every period, and read inside the edge
* it made the result depend on where the time points fell.
* Supply current at the operating point, about 1 mA on the true one
.meas tran idd_op_ma find par('-i(vdd)*1000') at=0

.meas tran p_up    find v(outp) at=599.5n
.meas tran m_up    find v(outn) at=599.5n
.meas tran p_down  find v(outp) at=499.5n
.meas tran m_down  find v(outn) at=499.5n
.meas tran p_upf   find v(outp) at=1199.5n
.meas tran m_upf   find v(outn) at=1199.5n
.meas tran p_downf find v(outp) at=899.5n
.meas tran m_downf find v(outn) at=899.5n
.meas tran lsb_v param='((p_upf-m_upf)-(p_downf-m_downf))/1023'
.meas tran error_up   param='abs((p_up-m_up)-(p_upf-m_upf))/lsb_v'
.meas tran error_down param='abs((p_down-m_down)-(p_downf-m_downf))/lsb_v'
.meas tran settle_error_lsb param='max(error_up,error_down)'

* OTA against its value at the end of the same period, read where rising
* CLKD2 leaves 5 % of VDD, before either gate of the CLKd2 switch conducts.
* The 0.1 ns step limit keeps the buffer's kick out of the interpolation,
* which the circuit bench's 2 ns steps cannot.
.meas tran otap_down_rise find v(xdut.otap) when v(xdut.clkd2)='0.05*vdd' rise=1 td=455n
.meas tran otam_down_rise find v(xdut.otam) when v(xdut.clkd2)='0.05*vdd' rise=1 td=455n
.meas tran otap_down_end  find v(xdut.otap) at=499.5n
.meas tran otam_down_end  find v(xdut.otam) at=499.5n
.meas tran otap_up_rise   find v(xdut.otap) when v(xdut.clkd2)='0.05*vdd' rise=1 td=555n
.meas tran otam_up_rise   find v(xdut.otam) when v(xdut.clkd2)='0.05*vdd' rise=1 td=555n
.meas tran otap_up_end    find v(xdut.otap) at=599.5n
.meas tran otam_up_end    find v(xdut.otam) at=599.5n
.meas tran ota_error_down param='abs((otap_down_rise-otam_down_rise)-(otap_down_end-otam_down_end))/lsb_v'
.meas tran ota_error_up   param='abs((otap_up_rise-otam_up_rise)-(otap_up_end-otam_up_end))/lsb_v'
.meas tran ota_error_lsb  param='max(ota_error_up,ota_error_down)'
.end
