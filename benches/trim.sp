* Kaidet thresholds and hysteresis at every trim code
.include ../circuit/kaidet.spice
.include fixture.spice
.include sweep.spice

.control
set num_threads=1
set code = 0
set best_error = 1
set best_code = -1
set best_vth = 0

repeat 8
  alterparam code=$code
  let nominal = 1.54 + 0.02*$code

  * coarse fall and rise at 10 mV/us
  let upper = nominal + 0.10
  let lower = nominal - 0.10
  let top = nominal + 0.16
  alterparam va=$&upper
  alterparam vb=$&lower
  alterparam vd=$&lower
  alterparam vc=$&top
  alterparam rate=10e3
  reset
  tran 20n $&@vmark_f[dc]
  let after_fall = @vmark_a[dc]
  let after_rise = @vmark_d[dc]
  let half = 0.5*v(vdd)
  meas tran t_fall when v(rst_n)=half fall=1 td=$&after_fall
  meas tran t_rise when v(rst_n)=half rise=1 td=$&after_rise
  meas tran v_fall find v(vdd) at=t_fall
  meas tran v_rise find v(vdd) at=t_rise
  set coarse_fall = "$&v_fall"
  set coarse_rise = "$&v_rise"

  * fine fall and rise at 2.5 mV/us, lag cancelled as in the threshold bench
  let upper = $coarse_fall + 0.02
  let lower = $coarse_fall - 0.02
  let start = $coarse_rise - 0.02
  let top = $coarse_rise + 0.02
  alterparam va=$&upper
  alterparam vb=$&lower
  alterparam vd=$&start
  alterparam vc=$&top
  alterparam rate=2.5e3
  reset
  tran 20n $&@vmark_f[dc]
  let after_fall = @vmark_a[dc]
  let after_rise = @vmark_d[dc]
  let half = 0.5*v(vdd)
  meas tran t_fall when v(rst_n)=half fall=1 td=$&after_fall
  meas tran t_rise when v(rst_n)=half rise=1 td=$&after_rise
  meas tran v_fall find v(vdd) at=t_fall
  meas tran v_rise find v(vdd) at=t_rise

  let falling = 2*v_fall - $coarse_fall
  let rising = 2*v_rise - $coarse_rise
  let width = rising - falling
  echo "code $code: falling $&falling V, rising $&rising V"
  echo "hysteresis = $&width"

  let error = abs(falling - 1.62)
  if error < $best_error
    set best_error = "$&error"
    set best_code = $code
    set best_vth = "$&falling"
  end
  let next = $code + 1
  set code = "$&next"
end

echo "vth_trimmed = $best_vth"
echo "code = $best_code"
.endc
.end
