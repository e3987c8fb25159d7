outbuf bench: 5 GHz clock through kit inverters, 20 fF load

vdd vdd 0 {vdd}
vmeas vdd vdd_buf 0

* 5 GHz clock with kit inverter edges, as the vco driver gives
vclock clock_src 0 pulse(0 {vdd} 0 10p 10p 90p 200p)
xdrive1 0 vdd clock_src clock_b INVx1_ASAP7_75t_R
xdrive2 0 vdd clock_b ckvco INVx2_ASAP7_75t_R
cw_clock_b clock_b 0 {1f*wire}

* ckvco also feeds the mmd and the prescaler
cw_ckvco ckvco 0 {1f*wire}
cother ckvco 0 2f

xdut ckvco clkout vdd_buf 0 outbuf
cload clkout 0 20f

.options method=trap

.control
tran 1p 2.2n 0 1p

let v20 = 0.2*v(vdd)[0]
let v50 = 0.5*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
let rise_a = -1
let rise_b = -1
let fall_a = -1
let fall_b = -1
let in_up = -1
let out_up = -1
let in_down = -1
let out_down = -1
let isupply = -1

* edges and delay on the fifth cycle, power over five cycles
meas tran rise_a when v(clkout)=$&v20 rise=5 > /dev/null
meas tran rise_b when v(clkout)=$&v80 rise=5 > /dev/null
meas tran fall_a when v(clkout)=$&v80 fall=5 > /dev/null
meas tran fall_b when v(clkout)=$&v20 fall=5 > /dev/null
meas tran in_up when v(ckvco)=$&v50 rise=5 > /dev/null
meas tran out_up when v(clkout)=$&v50 rise=5 > /dev/null
meas tran in_down when v(ckvco)=$&v50 fall=5 > /dev/null
meas tran out_down when v(clkout)=$&v50 fall=5 > /dev/null
meas tran isupply avg i(vmeas) from=1.0n to=2.0n > /dev/null

let found = 1
if rise_a < 0
  let found = 0
end
if fall_a < 0
  let found = 0
end
if in_up < 0
  let found = 0
end
if in_down < 0
  let found = 0
end
if rise_b < 0
  let found = 0
end
if fall_b < 0
  let found = 0
end
if out_up < 0
  let found = 0
end
if out_down < 0
  let found = 0
end
if isupply < 0
  let found = 0
end

if found = 1
  let rise = (rise_b - rise_a)*1e12
  let fall = (fall_b - fall_a)*1e12
  let delay = (out_up - in_up + out_down - in_down)*0.5e12
  let power = isupply*v(vdd)[0]*1e6
  echo rise_ps = $&rise
  echo fall_ps = $&fall
  echo delay_ps = $&delay
  echo power_uw = $&power
else
  echo outbuf bench: a measurement found no event, no figures printed
end
.endc
.end
