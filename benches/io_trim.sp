* Kaidet dual: vddio thresholds and hysteresis at every io trim code
.include ../circuit/kaidet_dual.spice
.include fixture_dual.spice
.include sweep_io.spice

.control
set num_threads=1
save vddio vdd io_rst_n
set code = 0
set best_error = 1
set best_code = -1
set best_vth = 0

repeat 8
  alterparam io_code=$code
  let nominal = 2.54 + 0.04*$code

  * coarse fall and rise at 10 mV/us
  let upper = nominal + 0.12
  let lower = nominal - 0.15
  let top = nominal + 0.20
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
  meas tran t_fall when v(io_rst_n)=half fall=1 td=$&after_fall
  meas tran t_rise when v(io_rst_n)=half rise=1 td=$&after_rise
  meas tran v_fall find v(vddio) at=t_fall
  meas tran v_rise find v(vddio) at=t_rise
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
  meas tran t_fall when v(io_rst_n)=half fall=1 td=$&after_fall
  meas tran t_rise when v(io_rst_n)=half rise=1 td=$&after_rise
  meas tran v_fall find v(vddio) at=t_fall
  meas tran v_rise find v(vddio) at=t_rise

  let falling = 2*v_fall - $coarse_fall
  let rising = 2*v_rise - $coarse_rise
  let width_mv = (rising - falling)*1e3
  echo "io code $code: falling $&falling V, rising $&rising V"
  echo "io_hysteresis = $&width_mv"

  let error = abs(falling - 2.70)
  if error < $best_error
    set best_error = "$&error"
    set best_code = $code
    set best_vth = "$&falling"
  end
  let next = $code + 1
  set code = "$&next"
end

echo "io_vth_trimmed = $best_vth"
echo "io_code = $best_code"
.endc
.end
