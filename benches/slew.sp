* ota_fc slew testbench
*------------------------------------------------------------------------------
* slew.sp           slew rate of the ota_fc unity-gain buffer
*------------------------------------------------------------------------------
* The input steps from 0.90 V to 1.15 V at 20 ns and back 0.5 us later, with
* 1 ns edges. The transient starts from the operating point, so the first
* edge needs no lead-in. Each slope is taken between 20 % and 80 % of the
* output's own settled step, so the buffer's offset and gain error do not
* move the levels. The step is capped at 1 ns throughout, because the
* timestep control alone strides across the 80 % corner and reads the slope
* low.

.param vdd=1.8 vlow=0.90 vhigh=1.15

Xdut vdd 0 inp out out ota_fc
Vdd    vdd   0    {vdd}
Vin    inp   0    pulse({vlow} {vhigh} 20n 1n 1n 0.5u 10u)
Cload  out   0    2p

.control
set noaskquit
tran 0.5n 1.02u 0 1n

* settled levels before each edge
meas tran vlow_out  find v(out) at=10n
meas tran vhigh_out find v(out) at=0.51u
let step = vhigh_out - vlow_out

* rising edge
let lo = vlow_out + 0.2*step
let hi = vlow_out + 0.8*step
meas tran t_rise20 when v(out)=lo rise=1
meas tran t_rise80 when v(out)=hi rise=1
let sr_rise_vus = 0.6*step/(t_rise80 - t_rise20)/1e6

* falling edge
meas tran t_fall80 when v(out)=hi fall=1
meas tran t_fall20 when v(out)=lo fall=1
let sr_fall_vus = 0.6*step/(t_fall20 - t_fall80)/1e6

print sr_rise_vus
print sr_fall_vus
.endc
.end
