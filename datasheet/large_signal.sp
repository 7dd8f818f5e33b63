* cicada-rx edge testbench: 0 dBm input and recovery, both modes
* ============================================================================
* large_signal.sp   output swing at 0 dBm and gain recovery after it
* ============================================================================
* A 0 dBm tone is applied from 0 to 20 ns and ramped off over one cycle, and
* a -40 dBm tone runs throughout. The gain is then taken in windows of four
* RF cycles and held against the last 24 cycles (90.16 to 100 ns).

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* 0 dBm and -40 dBm available from 50 ohm are 632.5 mV and 6.325 mV peak of EMF
.param hg_level = 1

Venvelope  envelope 0  pwl(0 1 20n 1 20.41n 0)
Bemf       emf 0  v = (0.6325*v(envelope) + 6.325m)*sin(6.283185307*2.44e9*time)
Rsource    emf src  50
Xboard     src rfin 0  board

Vmode      mode_in 0  {hg_level*vdd}
Vmid       mid_in 0  {mg_level*vdd}
Vwake      wake_in 0  {wu_level*vdd}
Venable    enable_in 0  {vdd}
Xbed       rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

.control
set num_threads=1

* ----------------------------------------------------------------------------
* High gain, then low gain
* ----------------------------------------------------------------------------
foreach level 1 0
  set mode = hg
  if $level = 0
    set mode = lg
  end
  alterparam hg_level = $level
  reset

  save v(xbed.supply) v(xbed.xmixer.gate) i(v.xbed.vmacro) i(v.xbed.vleg)
  tran 10.2459p 100n 0 10.2459p

  * supply over the large tone, reference current included
  meas tran macro_large_{$mode}_a avg i(v.xbed.vmacro) from=10n to=19.836n
  meas tran leg_large_{$mode}_a avg i(v.xbed.vleg) from=10n to=19.836n
  meas tran vdd_large_{$mode}_v avg v(xbed.supply) from=10n to=19.836n
  let power = 1e3*vdd_large_{$mode}_v*(macro_large_{$mode}_a + leg_large_{$mode}_a)
  echo "power_large_{$mode}_mw = $&power"

  * 40 uniform points a cycle, so sums over whole cycles reject the bias
  linearize v(xbed.xmixer.gate)
  let phase = 2*pi*2.44e9*time
  let in_phase = v(xbed.xmixer.gate)*sin(phase)
  let quadrature = v(xbed.xmixer.gate)*cos(phase)

  * 0 dBm, 10 to 19.836 ns, where both tones add to 638.825 mV of EMF
  let first = 976
  let last = first + 959
  let swing = 2*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
  let gain = db(2*swing/638.825m)
  echo "swing_large_{$mode}_v = $&swing"
  echo "gain_large_{$mode}_db = $&gain"

  * settled -40 dBm gain, 90.16 to 100 ns
  let first = 8800
  let last = first + 959
  let swing = 2*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
  let settled = db(2*swing/6.325m)
  echo "gain_settled_{$mode}_db = $&settled"

  * recovery, the last window outside 0.1 dB of the settled gain
  let start = 2000
  let window = 160
  let count = 40
  let late = -1
  let k = 0
  while k < count
    let first = start + k*window
    let last = first + window - 1
    let swing = 2*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
    let error = abs(db(2*swing/6.325m) - settled)
    if error > 0.1
      let late = k
    end
    let k = k + 1
  end
  * a gain still off in the last window prints no recovery, and its row fails
  if late < count - 1
    let recovery = 1e9*((start + (late + 1)*window)*10.2459p - 20n)
    echo "recovery_{$mode}_ns = $&recovery"
  else
    echo "no recovery in {$mode} within the windows"
  end
end
.endc

.end
