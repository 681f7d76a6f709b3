capdac  Array group capacitances and top-plate parasitic at 1 MHz

.include ../circuit/thadrz.spice

*------------------------------------------------------------------------------
* Both top plates driven, every bottom-plate group held at 0 V
*------------------------------------------------------------------------------
* Each group source then carries only the current of its own capacitance to
* the top plate, wiring included, and the rest of the top-plate current is
* its load to ground.
xdut topp topn bp_t bp_0 bp_1 bp_2 bp_3 bp_4 bp_5 bp_6 bp_7 bp_8a bp_8b bp_9a
+ bp_9b bp_r7_0 bp_r7_1 bp_r7_2 bp_r7_3 bp_r8_0 bp_r8_1 bp_r8_2 bp_r8_3
+ bp_r9_0 bp_r9_1 bp_r9_2 bp_r9_3 bn_t bn_0 bn_1 bn_2 bn_3 bn_4 bn_5 bn_6 bn_7
+ bn_8a bn_8b bn_9a bn_9b bn_r7_0 bn_r7_1 bn_r7_2 bn_r7_3 bn_r8_0 bn_r8_1
+ bn_r8_2 bn_r8_3 bn_r9_0 bn_r9_1 bn_r9_2 bn_r9_3 0 capdac

vtopp topp 0 dc 0 ac 1
vtopn topn 0 dc 0 ac 1

vbp_t      bp_t      0 dc 0 ac 0
vbp_0      bp_0      0 dc 0 ac 0
vbp_1      bp_1      0 dc 0 ac 0
vbp_2      bp_2      0 dc 0 ac 0
vbp_3      bp_3      0 dc 0 ac 0
vbp_4      bp_4      0 dc 0 ac 0
vbp_5      bp_5      0 dc 0 ac 0
vbp_6      bp_6      0 dc 0 ac 0
vbp_7      bp_7      0 dc 0 ac 0
vbp_8a     bp_8a     0 dc 0 ac 0
vbp_8b     bp_8b     0 dc 0 ac 0
vbp_9a     bp_9a     0 dc 0 ac 0
vbp_9b     bp_9b     0 dc 0 ac 0
vbp_r7_0   bp_r7_0   0 dc 0 ac 0
vbp_r7_1   bp_r7_1   0 dc 0 ac 0
vbp_r7_2   bp_r7_2   0 dc 0 ac 0
vbp_r7_3   bp_r7_3   0 dc 0 ac 0
vbp_r8_0   bp_r8_0   0 dc 0 ac 0
vbp_r8_1   bp_r8_1   0 dc 0 ac 0
vbp_r8_2   bp_r8_2   0 dc 0 ac 0
vbp_r8_3   bp_r8_3   0 dc 0 ac 0
vbp_r9_0   bp_r9_0   0 dc 0 ac 0
vbp_r9_1   bp_r9_1   0 dc 0 ac 0
vbp_r9_2   bp_r9_2   0 dc 0 ac 0
vbp_r9_3   bp_r9_3   0 dc 0 ac 0

vbn_t      bn_t      0 dc 0 ac 0
vbn_0      bn_0      0 dc 0 ac 0
vbn_1      bn_1      0 dc 0 ac 0
vbn_2      bn_2      0 dc 0 ac 0
vbn_3      bn_3      0 dc 0 ac 0
vbn_4      bn_4      0 dc 0 ac 0
vbn_5      bn_5      0 dc 0 ac 0
vbn_6      bn_6      0 dc 0 ac 0
vbn_7      bn_7      0 dc 0 ac 0
vbn_8a     bn_8a     0 dc 0 ac 0
vbn_8b     bn_8b     0 dc 0 ac 0
vbn_9a     bn_9a     0 dc 0 ac 0
vbn_9b     bn_9b     0 dc 0 ac 0
vbn_r7_0   bn_r7_0   0 dc 0 ac 0
vbn_r7_1   bn_r7_1   0 dc 0 ac 0
vbn_r7_2   bn_r7_2   0 dc 0 ac 0
vbn_r7_3   bn_r7_3   0 dc 0 ac 0
vbn_r8_0   bn_r8_0   0 dc 0 ac 0
vbn_r8_1   bn_r8_1   0 dc 0 ac 0
vbn_r8_2   bn_r8_2   0 dc 0 ac 0
vbn_r8_3   bn_r8_3   0 dc 0 ac 0
vbn_r9_0   bn_r9_0   0 dc 0 ac 0
vbn_r9_1   bn_r9_1   0 dc 0 ac 0
vbn_r9_2   bn_r9_2   0 dc 0 ac 0
vbn_r9_3   bn_r9_3   0 dc 0 ac 0

.control
set noaskquit
ac lin 1 1meg 1meg
let w = 2*pi*1e6*1e-15

* P half, in fF
let p_t = abs(i(vbp_t))/w
let p_0 = abs(i(vbp_0))/w
let p_1 = abs(i(vbp_1))/w
let p_2 = abs(i(vbp_2))/w
let p_3 = abs(i(vbp_3))/w
let p_4 = abs(i(vbp_4))/w
let p_5 = abs(i(vbp_5))/w
let p_6 = abs(i(vbp_6))/w
let p_7 = abs(i(vbp_7))/w
let p_8a = abs(i(vbp_8a))/w
let p_8b = abs(i(vbp_8b))/w
let p_9a = abs(i(vbp_9a))/w
let p_9b = abs(i(vbp_9b))/w
let p_r7_0 = abs(i(vbp_r7_0))/w
let p_r7_1 = abs(i(vbp_r7_1))/w
let p_r7_2 = abs(i(vbp_r7_2))/w
let p_r7_3 = abs(i(vbp_r7_3))/w
let p_r8_0 = abs(i(vbp_r8_0))/w
let p_r8_1 = abs(i(vbp_r8_1))/w
let p_r8_2 = abs(i(vbp_r8_2))/w
let p_r8_3 = abs(i(vbp_r8_3))/w
let p_r9_0 = abs(i(vbp_r9_0))/w
let p_r9_1 = abs(i(vbp_r9_1))/w
let p_r9_2 = abs(i(vbp_r9_2))/w
let p_r9_3 = abs(i(vbp_r9_3))/w
let p_all = p_t + p_0 + p_1 + p_2 + p_3 + p_4 + p_5 + p_6
let p_all = p_all + p_7 + p_8a + p_8b + p_9a + p_9b
let p_all = p_all + p_r7_0 + p_r7_1 + p_r7_2 + p_r7_3
let p_all = p_all + p_r8_0 + p_r8_1 + p_r8_2 + p_r8_3
let p_all = p_all + p_r9_0 + p_r9_1 + p_r9_2 + p_r9_3

* mean unit of bit 9, wiring included
let p_unit_ff = (p_9a + p_9b)/510
let p_top_parasitic_ff = abs(i(vtopp))/w - p_all

* MSB errors in units, trims at code 1000 (two-unit trim on)
let p_low7 = p_t + p_0 + p_1 + p_2 + p_3 + p_4 + p_5 + p_6
let p_low8 = p_low7 + p_7 + p_r7_3
let p_low9 = p_low8 + p_8a + p_8b + p_r8_3
let p_bit7_units = (p_7 + p_r7_3 - p_low7)/p_unit_ff
let p_bit8_units = (p_8a + p_8b + p_r8_3 - p_low8)/p_unit_ff
let p_bit9_units = (p_9a + p_9b + p_r9_3 - p_low9)/p_unit_ff

* trim weights in units
let p_trim7_0_units = p_r7_0/p_unit_ff
let p_trim7_1_units = p_r7_1/p_unit_ff
let p_trim7_2_units = p_r7_2/p_unit_ff
let p_trim7_3_units = p_r7_3/p_unit_ff
let p_trim8_0_units = p_r8_0/p_unit_ff
let p_trim8_1_units = p_r8_1/p_unit_ff
let p_trim8_2_units = p_r8_2/p_unit_ff
let p_trim8_3_units = p_r8_3/p_unit_ff
let p_trim9_0_units = p_r9_0/p_unit_ff
let p_trim9_1_units = p_r9_1/p_unit_ff
let p_trim9_2_units = p_r9_2/p_unit_ff
let p_trim9_3_units = p_r9_3/p_unit_ff

* N half, in fF
let n_t = abs(i(vbn_t))/w
let n_0 = abs(i(vbn_0))/w
let n_1 = abs(i(vbn_1))/w
let n_2 = abs(i(vbn_2))/w
let n_3 = abs(i(vbn_3))/w
let n_4 = abs(i(vbn_4))/w
let n_5 = abs(i(vbn_5))/w
let n_6 = abs(i(vbn_6))/w
let n_7 = abs(i(vbn_7))/w
let n_8a = abs(i(vbn_8a))/w
let n_8b = abs(i(vbn_8b))/w
let n_9a = abs(i(vbn_9a))/w
let n_9b = abs(i(vbn_9b))/w
let n_r7_0 = abs(i(vbn_r7_0))/w
let n_r7_1 = abs(i(vbn_r7_1))/w
let n_r7_2 = abs(i(vbn_r7_2))/w
let n_r7_3 = abs(i(vbn_r7_3))/w
let n_r8_0 = abs(i(vbn_r8_0))/w
let n_r8_1 = abs(i(vbn_r8_1))/w
let n_r8_2 = abs(i(vbn_r8_2))/w
let n_r8_3 = abs(i(vbn_r8_3))/w
let n_r9_0 = abs(i(vbn_r9_0))/w
let n_r9_1 = abs(i(vbn_r9_1))/w
let n_r9_2 = abs(i(vbn_r9_2))/w
let n_r9_3 = abs(i(vbn_r9_3))/w
let n_all = n_t + n_0 + n_1 + n_2 + n_3 + n_4 + n_5 + n_6
let n_all = n_all + n_7 + n_8a + n_8b + n_9a + n_9b
let n_all = n_all + n_r7_0 + n_r7_1 + n_r7_2 + n_r7_3
let n_all = n_all + n_r8_0 + n_r8_1 + n_r8_2 + n_r8_3
let n_all = n_all + n_r9_0 + n_r9_1 + n_r9_2 + n_r9_3

* mean unit of bit 9, wiring included
let n_unit_ff = (n_9a + n_9b)/510
let n_top_parasitic_ff = abs(i(vtopn))/w - n_all

* MSB errors in units, trims at code 1000 (two-unit trim on)
let n_low7 = n_t + n_0 + n_1 + n_2 + n_3 + n_4 + n_5 + n_6
let n_low8 = n_low7 + n_7 + n_r7_3
let n_low9 = n_low8 + n_8a + n_8b + n_r8_3
let n_bit7_units = (n_7 + n_r7_3 - n_low7)/n_unit_ff
let n_bit8_units = (n_8a + n_8b + n_r8_3 - n_low8)/n_unit_ff
let n_bit9_units = (n_9a + n_9b + n_r9_3 - n_low9)/n_unit_ff

* trim weights in units
let n_trim7_0_units = n_r7_0/n_unit_ff
let n_trim7_1_units = n_r7_1/n_unit_ff
let n_trim7_2_units = n_r7_2/n_unit_ff
let n_trim7_3_units = n_r7_3/n_unit_ff
let n_trim8_0_units = n_r8_0/n_unit_ff
let n_trim8_1_units = n_r8_1/n_unit_ff
let n_trim8_2_units = n_r8_2/n_unit_ff
let n_trim8_3_units = n_r8_3/n_unit_ff
let n_trim9_0_units = n_r9_0/n_unit_ff
let n_trim9_1_units = n_r9_1/n_unit_ff
let n_trim9_2_units = n_r9_2/n_unit_ff
let n_trim9_3_units = n_r9_3/n_unit_ff

* worst MSB error of both halves
let errors = vector(6)
let errors[0] = abs(p_bit7_units)
let errors[1] = abs(p_bit8_units)
let errors[2] = abs(p_bit9_units)
let errors[3] = abs(n_bit7_units)
let errors[4] = abs(n_bit8_units)
let errors[5] = abs(n_bit9_units)
let msb_error_units = vecmax(errors)

* Each step between neighbouring codes equals w0, w1 - w0, w2 - w1 - w0 or
* w3 - w2 - w1 - w0, so the largest of their magnitudes is the largest code
* step of the bank.
let steps = vector(24)
let highs = vector(6)
let lows = vector(6)
let steps[0] = abs(p_trim7_0_units)
let steps[1] = abs(p_trim7_1_units - p_trim7_0_units)
let steps[2] = abs(p_trim7_2_units - p_trim7_1_units - p_trim7_0_units)
let steps[3] = abs(p_trim7_3_units - p_trim7_2_units - p_trim7_1_units - p_trim7_0_units)
let highs[0] = p_trim7_0_units + p_trim7_1_units + p_trim7_2_units
let lows[0] = p_trim7_3_units
let steps[4] = abs(p_trim8_0_units)
let steps[5] = abs(p_trim8_1_units - p_trim8_0_units)
let steps[6] = abs(p_trim8_2_units - p_trim8_1_units - p_trim8_0_units)
let steps[7] = abs(p_trim8_3_units - p_trim8_2_units - p_trim8_1_units - p_trim8_0_units)
let highs[1] = p_trim8_0_units + p_trim8_1_units + p_trim8_2_units
let lows[1] = p_trim8_3_units
let steps[8] = abs(p_trim9_0_units)
let steps[9] = abs(p_trim9_1_units - p_trim9_0_units)
let steps[10] = abs(p_trim9_2_units - p_trim9_1_units - p_trim9_0_units)
let steps[11] = abs(p_trim9_3_units - p_trim9_2_units - p_trim9_1_units - p_trim9_0_units)
let highs[2] = p_trim9_0_units + p_trim9_1_units + p_trim9_2_units
let lows[2] = p_trim9_3_units
let steps[12] = abs(n_trim7_0_units)
let steps[13] = abs(n_trim7_1_units - n_trim7_0_units)
let steps[14] = abs(n_trim7_2_units - n_trim7_1_units - n_trim7_0_units)
let steps[15] = abs(n_trim7_3_units - n_trim7_2_units - n_trim7_1_units - n_trim7_0_units)
let highs[3] = n_trim7_0_units + n_trim7_1_units + n_trim7_2_units
let lows[3] = n_trim7_3_units
let steps[16] = abs(n_trim8_0_units)
let steps[17] = abs(n_trim8_1_units - n_trim8_0_units)
let steps[18] = abs(n_trim8_2_units - n_trim8_1_units - n_trim8_0_units)
let steps[19] = abs(n_trim8_3_units - n_trim8_2_units - n_trim8_1_units - n_trim8_0_units)
let highs[4] = n_trim8_0_units + n_trim8_1_units + n_trim8_2_units
let lows[4] = n_trim8_3_units
let steps[20] = abs(n_trim9_0_units)
let steps[21] = abs(n_trim9_1_units - n_trim9_0_units)
let steps[22] = abs(n_trim9_2_units - n_trim9_1_units - n_trim9_0_units)
let steps[23] = abs(n_trim9_3_units - n_trim9_2_units - n_trim9_1_units - n_trim9_0_units)
let highs[5] = n_trim9_0_units + n_trim9_1_units + n_trim9_2_units
let lows[5] = n_trim9_3_units
let trim_step_units = vecmax(steps)
let trim_range_low_units = vecmin(lows)
let trim_range_high_units = vecmin(highs)

print p_unit_ff n_unit_ff p_top_parasitic_ff n_top_parasitic_ff
print p_bit7_units p_bit8_units p_bit9_units
print n_bit7_units n_bit8_units n_bit9_units
print p_trim7_0_units p_trim7_1_units p_trim7_2_units p_trim7_3_units
print p_trim8_0_units p_trim8_1_units p_trim8_2_units p_trim8_3_units
print p_trim9_0_units p_trim9_1_units p_trim9_2_units p_trim9_3_units
print n_trim7_0_units n_trim7_1_units n_trim7_2_units n_trim7_3_units
print n_trim8_0_units n_trim8_1_units n_trim8_2_units n_trim8_3_units
print n_trim9_0_units n_trim9_1_units n_trim9_2_units n_trim9_3_units
print trim_step_units trim_range_low_units trim_range_high_units
print msb_error_units
.endc
.end
