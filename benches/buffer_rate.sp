* requal_buf_2: highest input rate at which its output still swings 150 mV single-ended
.param vdd=2.5

Vcc vcc 0 {vdd}
Xbias vbn vcc 0 requal_bias

* The bandgap's loop nodes start at their typical values, because each rate
* is a new transient from an operating point and not from a supply ramp.
.nodeset v(xbias.pg)=0.59 v(xbias.a)=0.74 v(xbias.b)=0.74 v(xbias.d1)=0.91 v(xbias.t)=1.25

* sine at L0 levels into a driver, the cell under test and a load
Vin in 0 sin(0 1 20g)
Ea a 0 vol='v(vcc) - 0.15 + 0.15 * v(in)'
Eb a_n 0 vol='v(vcc) - 0.15 - 0.15 * v(in)'
Xdrv a a_n d d_n vbn vcc 0 requal_buf_2
X1 d d_n y y_n vbn vcc 0 requal_buf_2
Xload y y_n z z_n vbn vcc 0 requal_buf_2

.control
* Both ends are simulated first, then 8 halvings of 20 GHz to 100 GHz leave
* 0.31 GHz. A rate passes when Y swings 150 mV over the last 6 of 16 periods.
set low = 20e9
set high = 100e9
set low_swing = 0
set high_swing = 0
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
    let stop = 16 * period
    let start = 10 * period
    let resolution = period / 100
    set stop = "$&stop"
    set start = "$&start"
    set resolution = "$&resolution"
    alter @vin[sin] = [ 0 1 $rate ]
    tran $resolution $stop 0 $resolution
    meas tran top max v(y) from=$start to=$stop
    meas tran bottom min v(y) from=$start to=$stop
    let swing = top - bottom
    set swing = "$&swing"
    if $step = 0
        set low_swing = $swing
    else
        if $step = 1
            set high_swing = $swing
        else
            if $swing >= 0.15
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
if $low_swing < 0.15
    let fmax_ghz = 0
else
    if $high_swing >= 0.15
        let fmax_ghz = 100
    else
        let fmax_ghz = $low / 1e9
    end
end
print fmax_ghz
.endc
.end
