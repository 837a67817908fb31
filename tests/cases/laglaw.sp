* Kaidet ramp lag at 10, 2.5 and 0.625 mV/us for codes 0, 4 and 7
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

.control
set num_threads=1
foreach code 0 4 7
  alterparam code=$code
  let nominal = 1.54 + 0.02*$code
  set previous_fall = 0
  set previous_rise = 0
  foreach rate 10e3 2.5e3 0.625e3
    if $rate = 10e3
      let upper = nominal + 0.10
      let lower = nominal - 0.10
      let start = nominal - 0.10
      let top = nominal + 0.16
    else
      let upper = $previous_fall + 0.015
      let lower = $previous_fall - 0.015
      let start = $previous_rise - 0.015
      let top = $previous_rise + 0.015
    end
    alterparam va=$&upper
    alterparam vb=$&lower
    alterparam vd=$&start
    alterparam vc=$&top
    alterparam rate=$rate
    reset
    tran 20n $&@vmark_f[dc]
    let after_fall = @vmark_a[dc]
    let after_rise = @vmark_d[dc]
    let half = 0.5*v(vdd)
    meas tran t_fall when v(rst_n)=half fall=1 td=$&after_fall
    meas tran t_rise when v(rst_n)=half rise=1 td=$&after_rise
    meas tran v_fall find v(vdd) at=t_fall
    meas tran v_rise find v(vdd) at=t_rise
    echo "lag code $code rate $rate falling $&v_fall rising $&v_rise"
    set previous_fall = "$&v_fall"
    set previous_rise = "$&v_rise"
  end
end
.endc
.end
