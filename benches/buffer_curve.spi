*------------------------------------------------------------------------------
* buffer_curve.spi  Buffer staircase and INL measures (generated)
*------------------------------------------------------------------------------
* Written by benches/make_buffer_bench.py; edit that script, not this file.

vdiff diff 0 pwl(0 -0.5
+ 40n -0.5000 41n -0.4750 80n -0.4750 81n -0.4500 120n -0.4500 121n -0.4250
+ 160n -0.4250 161n -0.4000 200n -0.4000 201n -0.3750 240n -0.3750 241n -0.3500
+ 280n -0.3500 281n -0.3250 320n -0.3250 321n -0.3000 360n -0.3000 361n -0.2750
+ 400n -0.2750 401n -0.2500 440n -0.2500 441n -0.2250 480n -0.2250 481n -0.2000
+ 520n -0.2000 521n -0.1750 560n -0.1750 561n -0.1500 600n -0.1500 601n -0.1250
+ 640n -0.1250 641n -0.1000 680n -0.1000 681n -0.0750 720n -0.0750 721n -0.0500
+ 760n -0.0500 761n -0.0250 800n -0.0250 801n 0.0000 840n 0.0000 841n 0.0250
+ 880n 0.0250 881n 0.0500 920n 0.0500 921n 0.0750 960n 0.0750 961n 0.1000
+ 1000n 0.1000 1001n 0.1250 1040n 0.1250 1041n 0.1500 1080n 0.1500 1081n 0.1750
+ 1120n 0.1750 1121n 0.2000 1160n 0.2000 1161n 0.2250 1200n 0.2250 1201n 0.2500
+ 1240n 0.2500 1241n 0.2750 1280n 0.2750 1281n 0.3000 1320n 0.3000 1321n 0.3250
+ 1360n 0.3250 1361n 0.3500 1400n 0.3500 1401n 0.3750 1440n 0.3750 1441n 0.4000
+ 1480n 0.4000 1481n 0.4250 1520n 0.4250 1521n 0.4500 1560n 0.4500 1561n 0.4750
+ 1600n 0.4750 1601n 0.5000)

* Each level is read 0.5 ns before the next step, the error of each against
* the line through both ends.
.meas tran out00 find par('v(outp_curve)-v(outm_curve)') at=39.5n
.meas tran out01 find par('v(outp_curve)-v(outm_curve)') at=79.5n
.meas tran out02 find par('v(outp_curve)-v(outm_curve)') at=119.5n
.meas tran out03 find par('v(outp_curve)-v(outm_curve)') at=159.5n
.meas tran out04 find par('v(outp_curve)-v(outm_curve)') at=199.5n
.meas tran out05 find par('v(outp_curve)-v(outm_curve)') at=239.5n
.meas tran out06 find par('v(outp_curve)-v(outm_curve)') at=279.5n
.meas tran out07 find par('v(outp_curve)-v(outm_curve)') at=319.5n
.meas tran out08 find par('v(outp_curve)-v(outm_curve)') at=359.5n
.meas tran out09 find par('v(outp_curve)-v(outm_curve)') at=399.5n
.meas tran out10 find par('v(outp_curve)-v(outm_curve)') at=439.5n
.meas tran out11 find par('v(outp_curve)-v(outm_curve)') at=479.5n
.meas tran out12 find par('v(outp_curve)-v(outm_curve)') at=519.5n
.meas tran out13 find par('v(outp_curve)-v(outm_curve)') at=559.5n
.meas tran out14 find par('v(outp_curve)-v(outm_curve)') at=599.5n
.meas tran out15 find par('v(outp_curve)-v(outm_curve)') at=639.5n
.meas tran out16 find par('v(outp_curve)-v(outm_curve)') at=679.5n
.meas tran out17 find par('v(outp_curve)-v(outm_curve)') at=719.5n
.meas tran out18 find par('v(outp_curve)-v(outm_curve)') at=759.5n
.meas tran out19 find par('v(outp_curve)-v(outm_curve)') at=799.5n
.meas tran out20 find par('v(outp_curve)-v(outm_curve)') at=839.5n
.meas tran out21 find par('v(outp_curve)-v(outm_curve)') at=879.5n
.meas tran out22 find par('v(outp_curve)-v(outm_curve)') at=919.5n
.meas tran out23 find par('v(outp_curve)-v(outm_curve)') at=959.5n
.meas tran out24 find par('v(outp_curve)-v(outm_curve)') at=999.5n
.meas tran out25 find par('v(outp_curve)-v(outm_curve)') at=1039.5n
.meas tran out26 find par('v(outp_curve)-v(outm_curve)') at=1079.5n
.meas tran out27 find par('v(outp_curve)-v(outm_curve)') at=1119.5n
.meas tran out28 find par('v(outp_curve)-v(outm_curve)') at=1159.5n
.meas tran out29 find par('v(outp_curve)-v(outm_curve)') at=1199.5n
.meas tran out30 find par('v(outp_curve)-v(outm_curve)') at=1239.5n
.meas tran out31 find par('v(outp_curve)-v(outm_curve)') at=1279.5n
.meas tran out32 find par('v(outp_curve)-v(outm_curve)') at=1319.5n
.meas tran out33 find par('v(outp_curve)-v(outm_curve)') at=1359.5n
.meas tran out34 find par('v(outp_curve)-v(outm_curve)') at=1399.5n
.meas tran out35 find par('v(outp_curve)-v(outm_curve)') at=1439.5n
.meas tran out36 find par('v(outp_curve)-v(outm_curve)') at=1479.5n
.meas tran out37 find par('v(outp_curve)-v(outm_curve)') at=1519.5n
.meas tran out38 find par('v(outp_curve)-v(outm_curve)') at=1559.5n
.meas tran out39 find par('v(outp_curve)-v(outm_curve)') at=1599.5n
.meas tran out40 find par('v(outp_curve)-v(outm_curve)') at=1639.5n

.meas tran error01 param='abs(out01-out00-(out40-out00)*1/40)'
.meas tran error02 param='abs(out02-out00-(out40-out00)*2/40)'
.meas tran error03 param='abs(out03-out00-(out40-out00)*3/40)'
.meas tran error04 param='abs(out04-out00-(out40-out00)*4/40)'
.meas tran error05 param='abs(out05-out00-(out40-out00)*5/40)'
.meas tran error06 param='abs(out06-out00-(out40-out00)*6/40)'
.meas tran error07 param='abs(out07-out00-(out40-out00)*7/40)'
.meas tran error08 param='abs(out08-out00-(out40-out00)*8/40)'
.meas tran error09 param='abs(out09-out00-(out40-out00)*9/40)'
.meas tran error10 param='abs(out10-out00-(out40-out00)*10/40)'
.meas tran error11 param='abs(out11-out00-(out40-out00)*11/40)'
.meas tran error12 param='abs(out12-out00-(out40-out00)*12/40)'
.meas tran error13 param='abs(out13-out00-(out40-out00)*13/40)'
.meas tran error14 param='abs(out14-out00-(out40-out00)*14/40)'
.meas tran error15 param='abs(out15-out00-(out40-out00)*15/40)'
.meas tran error16 param='abs(out16-out00-(out40-out00)*16/40)'
.meas tran error17 param='abs(out17-out00-(out40-out00)*17/40)'
.meas tran error18 param='abs(out18-out00-(out40-out00)*18/40)'
.meas tran error19 param='abs(out19-out00-(out40-out00)*19/40)'
.meas tran error20 param='abs(out20-out00-(out40-out00)*20/40)'
.meas tran error21 param='abs(out21-out00-(out40-out00)*21/40)'
.meas tran error22 param='abs(out22-out00-(out40-out00)*22/40)'
.meas tran error23 param='abs(out23-out00-(out40-out00)*23/40)'
.meas tran error24 param='abs(out24-out00-(out40-out00)*24/40)'
.meas tran error25 param='abs(out25-out00-(out40-out00)*25/40)'
.meas tran error26 param='abs(out26-out00-(out40-out00)*26/40)'
.meas tran error27 param='abs(out27-out00-(out40-out00)*27/40)'
.meas tran error28 param='abs(out28-out00-(out40-out00)*28/40)'
.meas tran error29 param='abs(out29-out00-(out40-out00)*29/40)'
.meas tran error30 param='abs(out30-out00-(out40-out00)*30/40)'
.meas tran error31 param='abs(out31-out00-(out40-out00)*31/40)'
.meas tran error32 param='abs(out32-out00-(out40-out00)*32/40)'
.meas tran error33 param='abs(out33-out00-(out40-out00)*33/40)'
.meas tran error34 param='abs(out34-out00-(out40-out00)*34/40)'
.meas tran error35 param='abs(out35-out00-(out40-out00)*35/40)'
.meas tran error36 param='abs(out36-out00-(out40-out00)*36/40)'
.meas tran error37 param='abs(out37-out00-(out40-out00)*37/40)'
.meas tran error38 param='abs(out38-out00-(out40-out00)*38/40)'
.meas tran error39 param='abs(out39-out00-(out40-out00)*39/40)'

.meas tran worst02 param='max(error01,error02)'
.meas tran worst03 param='max(worst02,error03)'
.meas tran worst04 param='max(worst03,error04)'
.meas tran worst05 param='max(worst04,error05)'
.meas tran worst06 param='max(worst05,error06)'
.meas tran worst07 param='max(worst06,error07)'
.meas tran worst08 param='max(worst07,error08)'
.meas tran worst09 param='max(worst08,error09)'
.meas tran worst10 param='max(worst09,error10)'
.meas tran worst11 param='max(worst10,error11)'
.meas tran worst12 param='max(worst11,error12)'
.meas tran worst13 param='max(worst12,error13)'
.meas tran worst14 param='max(worst13,error14)'
.meas tran worst15 param='max(worst14,error15)'
.meas tran worst16 param='max(worst15,error16)'
.meas tran worst17 param='max(worst16,error17)'
.meas tran worst18 param='max(worst17,error18)'
.meas tran worst19 param='max(worst18,error19)'
.meas tran worst20 param='max(worst19,error20)'
.meas tran worst21 param='max(worst20,error21)'
.meas tran worst22 param='max(worst21,error22)'
.meas tran worst23 param='max(worst22,error23)'
.meas tran worst24 param='max(worst23,error24)'
.meas tran worst25 param='max(worst24,error25)'
.meas tran worst26 param='max(worst25,error26)'
.meas tran worst27 param='max(worst26,error27)'
.meas tran worst28 param='max(worst27,error28)'
.meas tran worst29 param='max(worst28,error29)'
.meas tran worst30 param='max(worst29,error30)'
.meas tran worst31 param='max(worst30,error31)'
.meas tran worst32 param='max(worst31,error32)'
.meas tran worst33 param='max(worst32,error33)'
.meas tran worst34 param='max(worst33,error34)'
.meas tran worst35 param='max(worst34,error35)'
.meas tran worst36 param='max(worst35,error36)'
.meas tran worst37 param='max(worst36,error37)'
.meas tran worst38 param='max(worst37,error38)'
.meas tran worst39 param='max(worst38,error39)'
.meas tran worst param='worst39'
