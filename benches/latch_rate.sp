* requal_dlat_2: highest clock rate at which it tracks and holds alternating data with 150 mV at Q
.param vdd=2.5

Vcc vcc 0 {vdd}
Xbias vbn vcc 0 requal_bias

* The bandgap's loop nodes start at their typical values, because each rate
* is a new transient from an operating point and not from a supply ramp.
.nodeset v(xbias.pg)=0.59 v(xbias.a)=0.74 v(xbias.b)=0.74 v(xbias.d1)=0.91 v(xbias.t)=1.25

* CK a sine at the rate, D a sine at half of it, delayed by three quarters
* of a clock period so that D moves while the latch is closed; both at L0
* levels into requal_buf_2 drivers
Vck ckin 0 sin(0 1 20g 0 0 0)
Vd din 0 sin(0 1 10g 0 0 -135)
Ea ca 0 vol='v(vcc) - 0.15 + 0.15 * v(ckin)'
Eb cb 0 vol='v(vcc) - 0.15 - 0.15 * v(ckin)'
Ec da 0 vol='v(vcc) - 0.15 + 0.15 * v(din)'
Ed db 0 vol='v(vcc) - 0.15 - 0.15 * v(din)'
Xdrv_ck ca cb ck ck_n vbn vcc 0 requal_buf_2
Xdrv_d da db d d_n vbn vcc 0 requal_buf_2
X1 d d_n ck ck_n q q_n vbn vcc 0 requal_dlat_2
Xload q q_n z z_n vbn vcc 0 requal_buf_2

.control
* Both ends are simulated first, then 8 halvings of 20 GHz to 100 GHz leave
* 0.31 GHz. A rate passes when Q swings 150 mV over the last 4 of 16 clock
* periods and Q - Q_N, sampled just before each of those 4 rising edges of
* the clock source, holds at least 75 mV and changes sign every period.
set low = 20e9
set high = 100e9
set low_works = 0
set high_works = 0
set step = 0
repeat 10
    if $step = 0
        set rate = $low
    else
        if $step = 1
            set rate = $high
        else
            let middle = ($low + $high) / 2
            set rate = "$&middle"
        end
    end
    let period = 1 / $rate
    let half = $rate / 2
    let stop = 16 * period
    let start = 12 * period
    let resolution = period / 100
    set period = "$&period"
    set half = "$&half"
    set stop = "$&stop"
    set start = "$&start"
    set resolution = "$&resolution"
    alter @vck[sin] = [ 0 1 $rate 0 0 0 ]
    alter @vd[sin] = [ 0 1 $half 0 0 -135 ]
    tran $resolution $stop 0 $resolution
    meas tran top max v(q) from=$start to=$stop
    meas tran bottom min v(q) from=$start to=$stop
    let works = (top - bottom) ge 0.15
    let q_difference = v(q) - v(q_n)
    let sample = 0
    let previous = 0
    repeat 4
        let at = (12.95 + sample) * $period
        set at = "$&at"
        meas tran difference find q_difference at=$at
        let works = works * (abs(difference) ge 0.075)
        if sample gt 0
            let works = works * ((difference * previous) lt 0)
        end
        let previous = difference
        let sample = sample + 1
    end
    set works = "$&works"
    if $step = 0
        set low_works = $works
    else
        if $step = 1
            set high_works = $works
        else
            if $works
                set low = $rate
            else
                set high = $rate
            end
        end
    end
    let next = $step + 1
    set step = "$&next"
    destroy all
end

* no rate when 20 GHz already fails; 100 GHz when the whole range passes
if $low_works = 0
    let rate_ghz = 0
else
    if $high_works
        let rate_ghz = 100
    else
        let rate_ghz = $low / 1e9
    end
end
print rate_ghz
.endc
.end
