pll_ctrl cosim bit order and ratio check

* hand runs from the project root, typical supply
.param vdd=0.7
vdd vdd 0 {vdd}
vss vss 0 0

* clocks and reset
vckref ckref_in 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
vckfb ckfb_in 0 pulse(0 {vdd} 1.5n 20p 20p 1.98n 4n)
vrst rst_in 0 pwl(0 0 10n 0 10.02n {vdd})

* analog to digital
aclocks [ckref_in ckfb_in rst_in vss vdd] [ckref ckfb rst_n zero one] to_digital
.model to_digital adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=1e-12 fall_delay=1e-12

* ckpre, early and in_window held low
aidle [vss vss vss] [ckpre early in_window] to_digital

* straps: preset on, fcw 20.4375, band 6, range 1, gain 37, code 11, skew 21,
* dsm state 0x0c35 and 0x1a0f
actrl [ ckref ckfb ckpre rst_n early in_window one one zero one zero zero zero one one one zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero one one zero zero
+ one one zero zero one zero one zero zero one zero one one zero one zero one zero
+ one zero zero one one zero zero zero zero one one zero one zero one zero one one
+ zero one zero zero zero zero zero one one one one]
+ [ p4 p3 p2 p1 p0 c5 c4 c3 c2 c1 c0 g5 g4 g3 g2 g1 g0 r1 r0 b2 b1 b0 s5 s4 s3 s2 s1 s0 cp_en
+ lf_preset bias_pd lock cal_fail mon_flag] ctrl
.model ctrl d_cosim simulation="build/cosim/pll_ctrl_cosim.so" delay=1e-12

* digital to analog
aouts [ p4 p3 p2 p1 p0 c5 c4 c3 c2 c1 c0 g5 g4 g3 g2 g1 g0 r1 r0 b2 b1 b0 cp_en lf_preset bias_pd
+ lock cal_fail mon_flag s5 s4 s3 s2 s1 s0]
+ [ p4_a p3_a p2_a p1_a p0_a c5_a c4_a c3_a c2_a c1_a c0_a g5_a g4_a g3_a g2_a g1_a g0_a r1_a r0_a
+ b2_a b1_a b0_a cp_en_a lf_preset_a bias_pd_a lock_a cal_fail_a mon_flag_a s5_a s4_a s3_a s2_a s1_a
+ s0_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

.control
tran 0.5n 272n
linearize
let tend = 0
let tend = time[length(time) - 1]
if tend < 271n
  echo error: transient stopped early
  quit 1
end
let level = v(vdd)[0] / 2
let swing = vecmax(v(c0_a)) - vecmin(v(c0_a))
if swing < level
  echo error: no activity from the cosim library
  quit 1
end

* expected mmd_p and dcdl_code from an independent model of dsm2 and acc1
* the first two samples lie in reset, where the pump waits for the first reference edge
compose sample_index values 7 15 31 39 47 55 63 71 79 87 95 103 111 119 127 135 143 151 159 167 175
+ 183 191 199 207 215 223 231 239 247 255 263 271 279 287 295 303 311 319 327 335 343 351 359 367
+ 375 383 391 399 407 415 423 431 439 447 455 463 471 479 487 495 503 511 519 527 535
compose expect_ratio values 20 20 20 21 20 20 21 20 21 20 21 20 20 21 20 21 20 21 20 21 20 20 21 20
+ 21 20 21 20 20 21 20 21 20 21 20 21 20 20 21 20 21 20 21 20 20 21 20 21 20 21 20 21 20 20 21 20 21
+ 20 21 20 20 21 20 21 20 21
compose expect_code values 11 11 11 38 3 31 59 23 50 15 43 7 35 62 27 55 19 46 11 39 3 31 58 23 51
+ 15 42 7 35 63 27 54 19 47 11 39 2 31 59 23 50 15 43 7 35 62 27 55 19 47 10 39 3 31 58 23 51 15 43
+ 6 35 63 27 54 19 47

let mismatches = 0
let checked = 0
let ratio_sum = 0
let k = 0
while k < length(sample_index)
  let i = sample_index[k]
  let er = expect_ratio[k]
  let ec = expect_code[k]
  let ratio = 0
  let bit = v(p4_a)[i] gt level
  let ratio = ratio + bit * 16
  let mismatches = mismatches + abs(bit - (floor(er / 16) - 2 * floor(er / 32)))
  let bit = v(p3_a)[i] gt level
  let ratio = ratio + bit * 8
  let mismatches = mismatches + abs(bit - (floor(er / 8) - 2 * floor(er / 16)))
  let bit = v(p2_a)[i] gt level
  let ratio = ratio + bit * 4
  let mismatches = mismatches + abs(bit - (floor(er / 4) - 2 * floor(er / 8)))
  let bit = v(p1_a)[i] gt level
  let ratio = ratio + bit * 2
  let mismatches = mismatches + abs(bit - (floor(er / 2) - 2 * floor(er / 4)))
  let bit = v(p0_a)[i] gt level
  let ratio = ratio + bit * 1
  let mismatches = mismatches + abs(bit - (floor(er / 1) - 2 * floor(er / 2)))
  let bit = v(c5_a)[i] gt level
  let mismatches = mismatches + abs(bit - (floor(ec / 32) - 2 * floor(ec / 64)))
  let bit = v(c4_a)[i] gt level
  let mismatches = mismatches + abs(bit - (floor(ec / 16) - 2 * floor(ec / 32)))
  let bit = v(c3_a)[i] gt level
  let mismatches = mismatches + abs(bit - (floor(ec / 8) - 2 * floor(ec / 16)))
  let bit = v(c2_a)[i] gt level
  let mismatches = mismatches + abs(bit - (floor(ec / 4) - 2 * floor(ec / 8)))
  let bit = v(c1_a)[i] gt level
  let mismatches = mismatches + abs(bit - (floor(ec / 2) - 2 * floor(ec / 4)))
  let bit = v(c0_a)[i] gt level
  let mismatches = mismatches + abs(bit - (floor(ec / 1) - 2 * floor(ec / 2)))
  let mismatches = mismatches + abs((v(g5_a)[i] gt level) - 1)
  let mismatches = mismatches + abs((v(g4_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(g3_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(g2_a)[i] gt level) - 1)
  let mismatches = mismatches + abs((v(g1_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(g0_a)[i] gt level) - 1)
  let mismatches = mismatches + abs((v(r1_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(r0_a)[i] gt level) - 1)
  let mismatches = mismatches + abs((v(b2_a)[i] gt level) - 1)
  let mismatches = mismatches + abs((v(b1_a)[i] gt level) - 1)
  let mismatches = mismatches + abs((v(b0_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(cp_en_a)[i] gt level) - (k gt 1))
  let mismatches = mismatches + abs((v(lf_preset_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(bias_pd_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(lock_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(cal_fail_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(mon_flag_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(s5_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(s4_a)[i] gt level) - 1)
  let mismatches = mismatches + abs((v(s3_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(s2_a)[i] gt level) - 1)
  let mismatches = mismatches + abs((v(s1_a)[i] gt level) - 0)
  let mismatches = mismatches + abs((v(s0_a)[i] gt level) - 1)
  if k > 1
    let ratio_sum = ratio_sum + ratio
  end
  let checked = checked + 34
  let k = k + 1
end
let mean_ratio = ratio_sum / (length(sample_index) - 2)
echo cosim_mean_ratio = $&mean_ratio
echo cosim_bit_mismatches = $&mismatches
echo cosim_bits_checked = $&checked
.endc
.end
