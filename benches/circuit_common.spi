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
vrst rst_source 0 pwl(0 0 250n 0 250.5n {vdd})
rrst rst_source rst_n 50

* Codes
vd9 drive_d9 0 pwl(0 {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1050n {vdd*1} 1050.5n {vdd*0} 1150n {vdd*0} 1150.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1450n {vdd*1} 1450.5n {vdd*0} 1550n {vdd*0} 1550.5n {vdd*1} 1650n {vdd*1} 1650.5n {vdd*0} 1750n {vdd*0} 1750.5n {vdd*1} 1850n {vdd*1} 1850.5n {vdd*0} 2050n {vdd*0} 2050.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 9850n {vdd*1} 9850.5n {vdd*0} 9950n {vdd*0} 9950.5n {vdd*1} 10050n {vdd*1} 10050.5n {vdd*0} 10150n {vdd*0} 10150.5n {vdd*1} 10250n {vdd*1} 10250.5n {vdd*0} 10350n {vdd*0} 10350.5n {vdd*1} 10450n {vdd*1} 10450.5n {vdd*0} 10550n {vdd*0} 10550.5n {vdd*1} 10650n {vdd*1} 10650.5n {vdd*0} 10850n {vdd*0} 10850.5n {vdd*1})
rd9 drive_d9 d9 50
vd8 drive_d8 0 pwl(0 {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1050n {vdd*1} 1050.5n {vdd*0} 1150n {vdd*0} 1150.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1450n {vdd*1} 1450.5n {vdd*0} 1550n {vdd*0} 1550.5n {vdd*1} 1950n {vdd*1} 1950.5n {vdd*0} 9550n {vdd*0} 9550.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 9850n {vdd*1} 9850.5n {vdd*0} 9950n {vdd*0} 9950.5n {vdd*1} 10050n {vdd*1} 10050.5n {vdd*0} 10150n {vdd*0} 10150.5n {vdd*1} 10250n {vdd*1} 10250.5n {vdd*0} 10350n {vdd*0} 10350.5n {vdd*1} 10750n {vdd*1} 10750.5n {vdd*0})
rd8 drive_d8 d8 50
vd7 drive_d7 0 pwl(0 {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1050n {vdd*1} 1050.5n {vdd*0} 1150n {vdd*0} 1150.5n {vdd*1} 1650n {vdd*1} 1650.5n {vdd*0} 1750n {vdd*0} 1750.5n {vdd*1} 1950n {vdd*1} 1950.5n {vdd*0} 9550n {vdd*0} 9550.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 9850n {vdd*1} 9850.5n {vdd*0} 9950n {vdd*0} 9950.5n {vdd*1} 10450n {vdd*1} 10450.5n {vdd*0} 10550n {vdd*0} 10550.5n {vdd*1} 10750n {vdd*1} 10750.5n {vdd*0})
rd7 drive_d7 d7 50
vd6 drive_d6 0 pwl(0 {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1650n {vdd*1} 1650.5n {vdd*0} 1750n {vdd*0} 1750.5n {vdd*1} 1950n {vdd*1} 1950.5n {vdd*0} 9550n {vdd*0} 9550.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 10050n {vdd*1} 10050.5n {vdd*0} 10150n {vdd*0} 10150.5n {vdd*1} 10450n {vdd*1} 10450.5n {vdd*0} 10550n {vdd*0} 10550.5n {vdd*1} 10750n {vdd*1} 10750.5n {vdd*0})
rd6 drive_d6 d6 50
vd5 drive_d5 0 pwl(0 {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1650n {vdd*1} 1650.5n {vdd*0} 1750n {vdd*0} 1750.5n {vdd*1} 1950n {vdd*1} 1950.5n {vdd*0} 9550n {vdd*0} 9550.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 10050n {vdd*1} 10050.5n {vdd*0} 10150n {vdd*0} 10150.5n {vdd*1} 10450n {vdd*1} 10450.5n {vdd*0} 10550n {vdd*0} 10550.5n {vdd*1} 10750n {vdd*1} 10750.5n {vdd*0})
rd5 drive_d5 d5 50
vd4 drive_d4 0 pwl(0 {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1650n {vdd*1} 1650.5n {vdd*0} 1750n {vdd*0} 1750.5n {vdd*1} 1950n {vdd*1} 1950.5n {vdd*0} 9550n {vdd*0} 9550.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 10050n {vdd*1} 10050.5n {vdd*0} 10150n {vdd*0} 10150.5n {vdd*1} 10450n {vdd*1} 10450.5n {vdd*0} 10550n {vdd*0} 10550.5n {vdd*1} 10750n {vdd*1} 10750.5n {vdd*0})
rd4 drive_d4 d4 50
vd3 drive_d3 0 pwl(0 {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1650n {vdd*1} 1650.5n {vdd*0} 1750n {vdd*0} 1750.5n {vdd*1} 1950n {vdd*1} 1950.5n {vdd*0} 9550n {vdd*0} 9550.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 10050n {vdd*1} 10050.5n {vdd*0} 10150n {vdd*0} 10150.5n {vdd*1} 10450n {vdd*1} 10450.5n {vdd*0} 10550n {vdd*0} 10550.5n {vdd*1} 10750n {vdd*1} 10750.5n {vdd*0})
rd3 drive_d3 d3 50
vd2 drive_d2 0 pwl(0 {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1650n {vdd*1} 1650.5n {vdd*0} 1750n {vdd*0} 1750.5n {vdd*1} 1950n {vdd*1} 1950.5n {vdd*0} 9550n {vdd*0} 9550.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 10050n {vdd*1} 10050.5n {vdd*0} 10150n {vdd*0} 10150.5n {vdd*1} 10450n {vdd*1} 10450.5n {vdd*0} 10550n {vdd*0} 10550.5n {vdd*1} 10750n {vdd*1} 10750.5n {vdd*0})
rd2 drive_d2 d2 50
vd1 drive_d1 0 pwl(0 {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1650n {vdd*1} 1650.5n {vdd*0} 1750n {vdd*0} 1750.5n {vdd*1} 1950n {vdd*1} 1950.5n {vdd*0} 9550n {vdd*0} 9550.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 10050n {vdd*1} 10050.5n {vdd*0} 10150n {vdd*0} 10150.5n {vdd*1} 10450n {vdd*1} 10450.5n {vdd*0} 10550n {vdd*0} 10550.5n {vdd*1} 10750n {vdd*1} 10750.5n {vdd*0})
rd1 drive_d1 d1 50
vd0 drive_d0 0 pwl(0 {vdd*0} 750n {vdd*0} 750.5n {vdd*1} 850n {vdd*1} 850.5n {vdd*0} 950n {vdd*0} 950.5n {vdd*1} 1250n {vdd*1} 1250.5n {vdd*0} 1350n {vdd*0} 1350.5n {vdd*1} 1650n {vdd*1} 1650.5n {vdd*0} 1750n {vdd*0} 1750.5n {vdd*1} 1950n {vdd*1} 1950.5n {vdd*0} 9550n {vdd*0} 9550.5n {vdd*1} 9650n {vdd*1} 9650.5n {vdd*0} 9750n {vdd*0} 9750.5n {vdd*1} 10050n {vdd*1} 10050.5n {vdd*0} 10150n {vdd*0} 10150.5n {vdd*1} 10450n {vdd*1} 10450.5n {vdd*0} 10550n {vdd*0} 10550.5n {vdd*1} 10750n {vdd*1} 10750.5n {vdd*0})
rd0 drive_d0 d0 50

xdut vdd 0 refp refn ibias clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 outp outn cal_done thadrz
cloadp outp 0 2p
cloadn outn 0 2p
ccal cal_done 0 10f

* Saved vectors
.save v(outp) v(outn) v(rst_n) v(cal_done) v(xdut.xcore.clkd2) v(xdut.cmp)
.save v(xdut.xcore.otap) v(xdut.xcore.otam) i(vdd) i(vbias_supply) i(vrefp) i(vrefn)
.save v(xdut.rp7_0) v(xdut.rp7_1) v(xdut.rp7_2) v(xdut.rp7_3) v(xdut.rp8_0) v(xdut.rp8_1) v(xdut.rp8_2) v(xdut.rp8_3) v(xdut.rp9_0) v(xdut.rp9_1) v(xdut.rp9_2) v(xdut.rp9_3)
.save v(xdut.rn7_0) v(xdut.rn7_1) v(xdut.rn7_2) v(xdut.rn7_3) v(xdut.rn8_0) v(xdut.rn8_1) v(xdut.rn8_2) v(xdut.rn8_3) v(xdut.rn9_0) v(xdut.rn9_1) v(xdut.rn9_2) v(xdut.rn9_3)

* The trapezoidal rule with a 2 ns step limit and vntol of 10 uV took
* about half the CPU time of Gear at 1 ns, and its levels lay within
* 0.07 LSB of Gear at 0.25 ns. ngspice lowers TRTOL to 1 for XSPICE
* devices; xtrtol keeps the default.
* Gmin and source stepping are skipped. Newton iteration fails on the
* whole core, and the true gmin stepping that follows can return a point
* that is no solution (cell outputs near mid-supply, up to 1 A from VDD),
* so the operating point comes from ngspice's transient start instead.
.option klu bypass=1 method=trap xtrtol=7 vntol=1e-5 abstol=1e-10 gminsteps=0 srcsteps=0
.tran 2n 11000n

* Supply current at the operating point, about 1 mA on the true one
.meas tran idd_op_ma find par('-i(vdd)*1000') at=0

* Calibration time
.meas tran t_release when v(rst_n)=vdd/2 rise=1
.meas tran t_done when v(cal_done)=vdd/2 rise=1
.meas tran cal_cycles param='(t_done-t_release)/100n'

* Levels 0.5 ns before CLK falls and starts the falling CLKd2 edge; the
* clock edge itself moves the outputs by up to 2 mV before CLKd2 falls.
* The OTA outputs are read as on the settle bench, where CLKd2 leaves
* 5 % of VDD. The 2 ns trapezoidal steps leave up to about 1 LSB of
* ripple on them, so their figure is printed only.
.meas tran pre_p0 find v(outp) at=999.5n
.meas tran pre_m0 find v(outn) at=999.5n
.meas tran pre_p1023 find v(outp) at=1099.5n
.meas tran pre_m1023 find v(outn) at=1099.5n
.meas tran pre_p127 find v(outp) at=1199.5n
.meas tran pre_m127 find v(outn) at=1199.5n
.meas tran pre_p128 find v(outp) at=1399.5n
.meas tran pre_m128 find v(outn) at=1399.5n
.meas tran pre_p255 find v(outp) at=1599.5n
.meas tran pre_m255 find v(outn) at=1599.5n
.meas tran pre_p256 find v(outp) at=1799.5n
.meas tran pre_m256 find v(outn) at=1799.5n
.meas tran pre_p511 find v(outp) at=1999.5n
.meas tran pre_m511 find v(outn) at=1999.5n
.meas tran pre_p512 find v(outp) at=2199.5n
.meas tran pre_m512 find v(outn) at=2199.5n
.meas tran cal_p0 find v(outp) at=9799.5n
.meas tran cal_m0 find v(outn) at=9799.5n
.meas tran ota_p0 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=9755n
.meas tran ota_fall_p0 find v(xdut.xcore.otap) at=9799.5n
.meas tran ota_m0 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=9755n
.meas tran ota_fall_m0 find v(xdut.xcore.otam) at=9799.5n
.meas tran cal_p1023 find v(outp) at=9899.5n
.meas tran cal_m1023 find v(outn) at=9899.5n
.meas tran ota_p1023 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=9855n
.meas tran ota_fall_p1023 find v(xdut.xcore.otap) at=9899.5n
.meas tran ota_m1023 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=9855n
.meas tran ota_fall_m1023 find v(xdut.xcore.otam) at=9899.5n
.meas tran cal_p127 find v(outp) at=9999.5n
.meas tran cal_m127 find v(outn) at=9999.5n
.meas tran ota_p127 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=9955n
.meas tran ota_fall_p127 find v(xdut.xcore.otap) at=9999.5n
.meas tran ota_m127 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=9955n
.meas tran ota_fall_m127 find v(xdut.xcore.otam) at=9999.5n
.meas tran cal_p128 find v(outp) at=10199.5n
.meas tran cal_m128 find v(outn) at=10199.5n
.meas tran ota_p128 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10155n
.meas tran ota_fall_p128 find v(xdut.xcore.otap) at=10199.5n
.meas tran ota_m128 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10155n
.meas tran ota_fall_m128 find v(xdut.xcore.otam) at=10199.5n
.meas tran cal_p255 find v(outp) at=10399.5n
.meas tran cal_m255 find v(outn) at=10399.5n
.meas tran ota_p255 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10355n
.meas tran ota_fall_p255 find v(xdut.xcore.otap) at=10399.5n
.meas tran ota_m255 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10355n
.meas tran ota_fall_m255 find v(xdut.xcore.otam) at=10399.5n
.meas tran cal_p256 find v(outp) at=10599.5n
.meas tran cal_m256 find v(outn) at=10599.5n
.meas tran ota_p256 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10555n
.meas tran ota_fall_p256 find v(xdut.xcore.otap) at=10599.5n
.meas tran ota_m256 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10555n
.meas tran ota_fall_m256 find v(xdut.xcore.otam) at=10599.5n
.meas tran cal_p511 find v(outp) at=10799.5n
.meas tran cal_m511 find v(outn) at=10799.5n
.meas tran ota_p511 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10755n
.meas tran ota_fall_p511 find v(xdut.xcore.otap) at=10799.5n
.meas tran ota_m511 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10755n
.meas tran ota_fall_m511 find v(xdut.xcore.otam) at=10799.5n
.meas tran cal_p512 find v(outp) at=10999.5n
.meas tran cal_m512 find v(outn) at=10999.5n
.meas tran ota_p512 find v(xdut.xcore.otap) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10955n
.meas tran ota_fall_p512 find v(xdut.xcore.otap) at=10999.5n
.meas tran ota_m512 find v(xdut.xcore.otam) when v(xdut.xcore.clkd2)='0.05*vdd' rise=1 td=10955n
.meas tran ota_fall_m512 find v(xdut.xcore.otam) at=10999.5n

* Supply and reference currents after calibration. Each reference's
* current is split into what its source delivers and what it absorbs.
.meas tran i_vdd avg i(vdd) from=9600n to=11000n
.meas tran i_bias avg i(vbias_supply) from=9600n to=11000n
.meas tran i_vrefp_delivered avg par('max(-i(vrefp),0)') from=9600n to=11000n
.meas tran i_vrefp_absorbed avg par('max(i(vrefp),0)') from=9600n to=11000n
.meas tran i_vrefn_delivered avg par('max(-i(vrefn),0)') from=9600n to=11000n
.meas tran i_vrefn_absorbed avg par('max(i(vrefn),0)') from=9600n to=11000n

* Trim codes at the end
.meas tran trim_p7_0 find v(xdut.rp7_0) at=10990n
.meas tran trim_p7_1 find v(xdut.rp7_1) at=10990n
.meas tran trim_p7_2 find v(xdut.rp7_2) at=10990n
.meas tran trim_p7_3 find v(xdut.rp7_3) at=10990n
.meas tran trim_p8_0 find v(xdut.rp8_0) at=10990n
.meas tran trim_p8_1 find v(xdut.rp8_1) at=10990n
.meas tran trim_p8_2 find v(xdut.rp8_2) at=10990n
.meas tran trim_p8_3 find v(xdut.rp8_3) at=10990n
.meas tran trim_p9_0 find v(xdut.rp9_0) at=10990n
.meas tran trim_p9_1 find v(xdut.rp9_1) at=10990n
.meas tran trim_p9_2 find v(xdut.rp9_2) at=10990n
.meas tran trim_p9_3 find v(xdut.rp9_3) at=10990n
.meas tran trim_n7_0 find v(xdut.rn7_0) at=10990n
.meas tran trim_n7_1 find v(xdut.rn7_1) at=10990n
.meas tran trim_n7_2 find v(xdut.rn7_2) at=10990n
.meas tran trim_n7_3 find v(xdut.rn7_3) at=10990n
.meas tran trim_n8_0 find v(xdut.rn8_0) at=10990n
.meas tran trim_n8_1 find v(xdut.rn8_1) at=10990n
.meas tran trim_n8_2 find v(xdut.rn8_2) at=10990n
.meas tran trim_n8_3 find v(xdut.rn8_3) at=10990n
.meas tran trim_n9_0 find v(xdut.rn9_0) at=10990n
.meas tran trim_n9_1 find v(xdut.rn9_1) at=10990n
.meas tran trim_n9_2 find v(xdut.rn9_2) at=10990n
.meas tran trim_n9_3 find v(xdut.rn9_3) at=10990n

* Last step of each calibration search: the trial code on the P half's
* trims, and the comparator output 1 ns before each rising CLK edge
* at which the logic takes a vote
.meas tran search_7_0_trial_0 find v(xdut.rp7_0) at=3130n
.meas tran search_7_0_trial_1 find v(xdut.rp7_1) at=3130n
.meas tran search_7_0_trial_2 find v(xdut.rp7_2) at=3130n
.meas tran search_7_0_trial_3 find v(xdut.rp7_3) at=3130n
.meas tran search_7_0_vote_0 find v(xdut.cmp) at=3149n
.meas tran search_7_0_vote_1 find v(xdut.cmp) at=3249n
.meas tran search_7_0_vote_2 find v(xdut.cmp) at=3349n
.meas tran search_7_1_trial_0 find v(xdut.rp7_0) at=4330n
.meas tran search_7_1_trial_1 find v(xdut.rp7_1) at=4330n
.meas tran search_7_1_trial_2 find v(xdut.rp7_2) at=4330n
.meas tran search_7_1_trial_3 find v(xdut.rp7_3) at=4330n
.meas tran search_7_1_vote_0 find v(xdut.cmp) at=4349n
.meas tran search_7_1_vote_1 find v(xdut.cmp) at=4449n
.meas tran search_7_1_vote_2 find v(xdut.cmp) at=4549n
.meas tran search_8_0_trial_0 find v(xdut.rp8_0) at=5530n
.meas tran search_8_0_trial_1 find v(xdut.rp8_1) at=5530n
.meas tran search_8_0_trial_2 find v(xdut.rp8_2) at=5530n
.meas tran search_8_0_trial_3 find v(xdut.rp8_3) at=5530n
.meas tran search_8_0_vote_0 find v(xdut.cmp) at=5549n
.meas tran search_8_0_vote_1 find v(xdut.cmp) at=5649n
.meas tran search_8_0_vote_2 find v(xdut.cmp) at=5749n
.meas tran search_8_1_trial_0 find v(xdut.rp8_0) at=6730n
.meas tran search_8_1_trial_1 find v(xdut.rp8_1) at=6730n
.meas tran search_8_1_trial_2 find v(xdut.rp8_2) at=6730n
.meas tran search_8_1_trial_3 find v(xdut.rp8_3) at=6730n
.meas tran search_8_1_vote_0 find v(xdut.cmp) at=6749n
.meas tran search_8_1_vote_1 find v(xdut.cmp) at=6849n
.meas tran search_8_1_vote_2 find v(xdut.cmp) at=6949n
.meas tran search_9_0_trial_0 find v(xdut.rp9_0) at=7930n
.meas tran search_9_0_trial_1 find v(xdut.rp9_1) at=7930n
.meas tran search_9_0_trial_2 find v(xdut.rp9_2) at=7930n
.meas tran search_9_0_trial_3 find v(xdut.rp9_3) at=7930n
.meas tran search_9_0_vote_0 find v(xdut.cmp) at=7949n
.meas tran search_9_0_vote_1 find v(xdut.cmp) at=8049n
.meas tran search_9_0_vote_2 find v(xdut.cmp) at=8149n
.meas tran search_9_1_trial_0 find v(xdut.rp9_0) at=9130n
.meas tran search_9_1_trial_1 find v(xdut.rp9_1) at=9130n
.meas tran search_9_1_trial_2 find v(xdut.rp9_2) at=9130n
.meas tran search_9_1_trial_3 find v(xdut.rp9_3) at=9130n
.meas tran search_9_1_vote_0 find v(xdut.cmp) at=9149n
.meas tran search_9_1_vote_1 find v(xdut.cmp) at=9249n
.meas tran search_9_1_vote_2 find v(xdut.cmp) at=9349n
