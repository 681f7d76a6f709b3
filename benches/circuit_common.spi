*------------------------------------------------------------------------------
* circuit_common.spi  Whole-circuit stimulus and measures (generated)
*------------------------------------------------------------------------------
* Written by benches/make_circuit_bench.py; edit that script, not this file.

.include ../circuit/thadrz.spice

* Supplies and references
vdd vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 1
crefp refp 0 100n
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 1
crefn refn 0 100n

* Bias current, clamped to the supply as a real source would be
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
dclamp ibias bias_supply clamp
.model clamp d(is=1e-14)

* Clock, low half first, from 50 ohm
vclk clk_source 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50

* Reset released on a rising CLK edge
vrst rst_source 0 pwl(0 0 1850n 0 1850.5n {vdd})
rrst rst_source rst_n 50

* Codes
vd9 drive_d9 0 pwl(0 {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 650n {vdd*1} 650.5n {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1050n {vdd*1} 1050.5n {vdd*0} 1150n {vdd*0} 1150.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1450n {vdd*1} 1450.5n {vdd*0} 1650n {vdd*0} 1650.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11750n {vdd*1} 11750.5n {vdd*0} 11850n {vdd*0} 11850.5n {vdd*1} 11950n {vdd*1} 11950.5n {vdd*0} 12050n {vdd*0} 12050.5n {vdd*1} 12150n {vdd*1} 12150.5n {vdd*0} 12250n {vdd*0} 12250.5n {vdd*1} 12350n {vdd*1} 12350.5n {vdd*0} 12450n {vdd*0} 12450.5n {vdd*1} 12550n {vdd*1} 12550.5n {vdd*0} 12750n {vdd*0} 12750.5n {vdd*1})
rd9 drive_d9 d9 50
vd8 drive_d8 0 pwl(0 {vdd*0} 150n {vdd*0} 150.5n {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 650n {vdd*1} 650.5n {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1050n {vdd*1} 1050.5n {vdd*0} 1150n {vdd*0} 1150.5n {vdd*1} 1550n {vdd*1} 1550.5n {vdd*0} 11250n {vdd*0} 11250.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11750n {vdd*1} 11750.5n {vdd*0} 11850n {vdd*0} 11850.5n {vdd*1} 11950n {vdd*1} 11950.5n {vdd*0} 12050n {vdd*0} 12050.5n {vdd*1} 12150n {vdd*1} 12150.5n {vdd*0} 12250n {vdd*0} 12250.5n {vdd*1} 12650n {vdd*1} 12650.5n {vdd*0})
rd8 drive_d8 d8 50
vd7 drive_d7 0 pwl(0 {vdd*0} 150n {vdd*0} 150.5n {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 650n {vdd*1} 650.5n {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1550n {vdd*1} 1550.5n {vdd*0} 11250n {vdd*0} 11250.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11750n {vdd*1} 11750.5n {vdd*0} 11850n {vdd*0} 11850.5n {vdd*1} 12350n {vdd*1} 12350.5n {vdd*0} 12450n {vdd*0} 12450.5n {vdd*1} 12650n {vdd*1} 12650.5n {vdd*0})
rd7 drive_d7 d7 50
vd6 drive_d6 0 pwl(0 {vdd*0} 150n {vdd*0} 150.5n {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1550n {vdd*1} 1550.5n {vdd*0} 11250n {vdd*0} 11250.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11950n {vdd*1} 11950.5n {vdd*0} 12050n {vdd*0} 12050.5n {vdd*1} 12350n {vdd*1} 12350.5n {vdd*0} 12450n {vdd*0} 12450.5n {vdd*1} 12650n {vdd*1} 12650.5n {vdd*0})
rd6 drive_d6 d6 50
vd5 drive_d5 0 pwl(0 {vdd*0} 150n {vdd*0} 150.5n {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1550n {vdd*1} 1550.5n {vdd*0} 11250n {vdd*0} 11250.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11950n {vdd*1} 11950.5n {vdd*0} 12050n {vdd*0} 12050.5n {vdd*1} 12350n {vdd*1} 12350.5n {vdd*0} 12450n {vdd*0} 12450.5n {vdd*1} 12650n {vdd*1} 12650.5n {vdd*0})
rd5 drive_d5 d5 50
vd4 drive_d4 0 pwl(0 {vdd*0} 150n {vdd*0} 150.5n {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1550n {vdd*1} 1550.5n {vdd*0} 11250n {vdd*0} 11250.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11950n {vdd*1} 11950.5n {vdd*0} 12050n {vdd*0} 12050.5n {vdd*1} 12350n {vdd*1} 12350.5n {vdd*0} 12450n {vdd*0} 12450.5n {vdd*1} 12650n {vdd*1} 12650.5n {vdd*0})
rd4 drive_d4 d4 50
vd3 drive_d3 0 pwl(0 {vdd*0} 150n {vdd*0} 150.5n {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1550n {vdd*1} 1550.5n {vdd*0} 11250n {vdd*0} 11250.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11950n {vdd*1} 11950.5n {vdd*0} 12050n {vdd*0} 12050.5n {vdd*1} 12350n {vdd*1} 12350.5n {vdd*0} 12450n {vdd*0} 12450.5n {vdd*1} 12650n {vdd*1} 12650.5n {vdd*0})
rd3 drive_d3 d3 50
vd2 drive_d2 0 pwl(0 {vdd*0} 150n {vdd*0} 150.5n {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1550n {vdd*1} 1550.5n {vdd*0} 11250n {vdd*0} 11250.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11950n {vdd*1} 11950.5n {vdd*0} 12050n {vdd*0} 12050.5n {vdd*1} 12350n {vdd*1} 12350.5n {vdd*0} 12450n {vdd*0} 12450.5n {vdd*1} 12650n {vdd*1} 12650.5n {vdd*0})
rd2 drive_d2 d2 50
vd1 drive_d1 0 pwl(0 {vdd*0} 150n {vdd*0} 150.5n {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1550n {vdd*1} 1550.5n {vdd*0} 11250n {vdd*0} 11250.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11950n {vdd*1} 11950.5n {vdd*0} 12050n {vdd*0} 12050.5n {vdd*1} 12350n {vdd*1} 12350.5n {vdd*0} 12450n {vdd*0} 12450.5n {vdd*1} 12650n {vdd*1} 12650.5n {vdd*0})
rd1 drive_d1 d1 50
vd0 drive_d0 0 pwl(0 {vdd*0} 150n {vdd*0} 150.5n {vdd*1} 250n {vdd*1} 250.5n {vdd*0} 450n {vdd*0} 450.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1550n {vdd*1} 1550.5n {vdd*0} 11250n {vdd*0} 11250.5n {vdd*1} 11350n {vdd*1} 11350.5n {vdd*0} 11550n {vdd*0} 11550.5n {vdd*1} 11950n {vdd*1} 11950.5n {vdd*0} 12050n {vdd*0} 12050.5n {vdd*1} 12350n {vdd*1} 12350.5n {vdd*0} 12450n {vdd*0} 12450.5n {vdd*1} 12650n {vdd*1} 12650.5n {vdd*0})
rd0 drive_d0 d0 50

xdut vdd 0 refp refn ibias clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 outp outn cal_done thadrz
cloadp outp 0 2p
cloadn outn 0 2p
ccal cal_done 0 10f

* KLU, device bypass and a 1 ns step limit took a 400 ns run of the core
* from 181 s to 50 s of CPU. Gear integration is used because the
* trapezoidal rule rang by about 2 mV on the outputs at clock breakpoints.
* ngspice lowers TRTOL to 1 for XSPICE devices; xtrtol keeps the default.
.option klu bypass=1 method=gear xtrtol=7
.tran 1n 13000n

* Calibration time
.meas tran t_release when v(rst_n)=vdd/2 rise=1
.meas tran t_done when v(cal_done)=vdd/2 rise=1
.meas tran cal_cycles param='(t_done-t_release)/100n'

* Levels 0.5 ns before CLK falls and starts the falling CLKd2 edge; the
* clock edge itself moves the outputs by up to 2 mV before CLKd2 falls
.meas tran pre_p0 find v(outp) at=399.5n
.meas tran pre_m0 find v(outn) at=399.5n
.meas tran pre_p1023 find v(outp) at=599.5n
.meas tran pre_m1023 find v(outn) at=599.5n
.meas tran pre_p127 find v(outp) at=799.5n
.meas tran pre_m127 find v(outn) at=799.5n
.meas tran pre_p128 find v(outp) at=999.5n
.meas tran pre_m128 find v(outn) at=999.5n
.meas tran pre_p255 find v(outp) at=1199.5n
.meas tran pre_m255 find v(outn) at=1199.5n
.meas tran pre_p256 find v(outp) at=1399.5n
.meas tran pre_m256 find v(outn) at=1399.5n
.meas tran pre_p511 find v(outp) at=1599.5n
.meas tran pre_m511 find v(outn) at=1599.5n
.meas tran pre_p512 find v(outp) at=1799.5n
.meas tran pre_m512 find v(outn) at=1799.5n
.meas tran cal_p0 find v(outp) at=11499.5n
.meas tran cal_m0 find v(outn) at=11499.5n
.meas tran ota_rise_p0 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=11455n
.meas tran ota_fall_p0 find v(xdut.xcore.otap) at=11499.5n
.meas tran ota_rise_m0 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=11455n
.meas tran ota_fall_m0 find v(xdut.xcore.otam) at=11499.5n
.meas tran cal_p1023 find v(outp) at=11699.5n
.meas tran cal_m1023 find v(outn) at=11699.5n
.meas tran ota_rise_p1023 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=11655n
.meas tran ota_fall_p1023 find v(xdut.xcore.otap) at=11699.5n
.meas tran ota_rise_m1023 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=11655n
.meas tran ota_fall_m1023 find v(xdut.xcore.otam) at=11699.5n
.meas tran cal_p127 find v(outp) at=11899.5n
.meas tran cal_m127 find v(outn) at=11899.5n
.meas tran ota_rise_p127 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=11855n
.meas tran ota_fall_p127 find v(xdut.xcore.otap) at=11899.5n
.meas tran ota_rise_m127 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=11855n
.meas tran ota_fall_m127 find v(xdut.xcore.otam) at=11899.5n
.meas tran cal_p128 find v(outp) at=12099.5n
.meas tran cal_m128 find v(outn) at=12099.5n
.meas tran ota_rise_p128 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12055n
.meas tran ota_fall_p128 find v(xdut.xcore.otap) at=12099.5n
.meas tran ota_rise_m128 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12055n
.meas tran ota_fall_m128 find v(xdut.xcore.otam) at=12099.5n
.meas tran cal_p255 find v(outp) at=12299.5n
.meas tran cal_m255 find v(outn) at=12299.5n
.meas tran ota_rise_p255 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12255n
.meas tran ota_fall_p255 find v(xdut.xcore.otap) at=12299.5n
.meas tran ota_rise_m255 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12255n
.meas tran ota_fall_m255 find v(xdut.xcore.otam) at=12299.5n
.meas tran cal_p256 find v(outp) at=12499.5n
.meas tran cal_m256 find v(outn) at=12499.5n
.meas tran ota_rise_p256 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12455n
.meas tran ota_fall_p256 find v(xdut.xcore.otap) at=12499.5n
.meas tran ota_rise_m256 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12455n
.meas tran ota_fall_m256 find v(xdut.xcore.otam) at=12499.5n
.meas tran cal_p511 find v(outp) at=12699.5n
.meas tran cal_m511 find v(outn) at=12699.5n
.meas tran ota_rise_p511 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12655n
.meas tran ota_fall_p511 find v(xdut.xcore.otap) at=12699.5n
.meas tran ota_rise_m511 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12655n
.meas tran ota_fall_m511 find v(xdut.xcore.otam) at=12699.5n
.meas tran cal_p512 find v(outp) at=12899.5n
.meas tran cal_m512 find v(outn) at=12899.5n
.meas tran ota_rise_p512 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12855n
.meas tran ota_fall_p512 find v(xdut.xcore.otap) at=12899.5n
.meas tran ota_rise_m512 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)=vdd/2 rise=1 td=12855n
.meas tran ota_fall_m512 find v(xdut.xcore.otam) at=12899.5n

* Supply and reference currents after calibration
.meas tran i_vdd avg i(vdd) from=11300n to=12900n
.meas tran i_bias avg i(vbias_supply) from=11300n to=12900n
.meas tran i_vrefp avg i(vrefp) from=11300n to=12900n
.meas tran i_vrefn avg i(vrefn) from=11300n to=12900n

* Trim codes at the end
.meas tran trim_p7_0 find v(xdut.rp7_0) at=12990n
.meas tran trim_p7_1 find v(xdut.rp7_1) at=12990n
.meas tran trim_p7_2 find v(xdut.rp7_2) at=12990n
.meas tran trim_p7_3 find v(xdut.rp7_3) at=12990n
.meas tran trim_p8_0 find v(xdut.rp8_0) at=12990n
.meas tran trim_p8_1 find v(xdut.rp8_1) at=12990n
.meas tran trim_p8_2 find v(xdut.rp8_2) at=12990n
.meas tran trim_p8_3 find v(xdut.rp8_3) at=12990n
.meas tran trim_p9_0 find v(xdut.rp9_0) at=12990n
.meas tran trim_p9_1 find v(xdut.rp9_1) at=12990n
.meas tran trim_p9_2 find v(xdut.rp9_2) at=12990n
.meas tran trim_p9_3 find v(xdut.rp9_3) at=12990n
.meas tran trim_n7_0 find v(xdut.rn7_0) at=12990n
.meas tran trim_n7_1 find v(xdut.rn7_1) at=12990n
.meas tran trim_n7_2 find v(xdut.rn7_2) at=12990n
.meas tran trim_n7_3 find v(xdut.rn7_3) at=12990n
.meas tran trim_n8_0 find v(xdut.rn8_0) at=12990n
.meas tran trim_n8_1 find v(xdut.rn8_1) at=12990n
.meas tran trim_n8_2 find v(xdut.rn8_2) at=12990n
.meas tran trim_n8_3 find v(xdut.rn8_3) at=12990n
.meas tran trim_n9_0 find v(xdut.rn9_0) at=12990n
.meas tran trim_n9_1 find v(xdut.rn9_1) at=12990n
.meas tran trim_n9_2 find v(xdut.rn9_2) at=12990n
.meas tran trim_n9_3 find v(xdut.rn9_3) at=12990n
