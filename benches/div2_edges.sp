* requal_div2_2: output over input frequency with a 1 GHz clock of 100 ps (20% to 80%) edges
.param vdd=2.5

* supply ramp, so that the bias cell starts as it does at power-up
Vcc vcc 0 pwl(0 0 1u {vdd})
Xbias vbn vcc 0 requal_bias

* ideal CK at L0 from 1.5 us: a full ramp of 166.7 ps is 100 ps from 20% to 80%
Vclock clock 0 pulse(0 1 1.5u 166.7p 166.7p 333.3p 1n 12)
Eck ck 0 vol='v(vcc) - 0.3 + 0.3 * v(clock)'
Eckn ck_n 0 vol='v(vcc) - 0.3 * v(clock)'

* the divider under test, a buffer on each output pair
X1 ck ck_n i i_n q q_n vbn vcc 0 requal_div2_2
Xload_i i i_n zi zi_n vbn vcc 0 requal_buf_2
Xload_q q q_n zq zq_n vbn vcc 0 requal_buf_2

.control
tran 1p 1.512u 0 1n

* Rising zero crossings of I - I_N and of the clock, counted over eight
* input periods after two periods of settling; 0.5 when the divider
* divides, 1 when it toggles on both edges of CK.
let from = 1.5015e-6
let to = from + 8e-9
let output = v(i) - v(i_n)
let input = v(ck) - v(ck_n)
let points = length(time)
let outputs = 0
let inputs = 0
let k = 1
while k < points
  if time[k] > from
    if time[k] <= to
      if output[k - 1] <= 0
        if output[k] > 0
          let outputs = outputs + 1
        end
      end
      if input[k - 1] <= 0
        if input[k] > 0
          let inputs = inputs + 1
        end
      end
    end
  end
  let k = k + 1
end
let ratio = outputs / inputs
print outputs inputs ratio
.endc
.end
