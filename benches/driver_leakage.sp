* cicada-rx driver leakage testbench: supply current in every static state
* ============================================================================
* driver_leakage.sp   mode driver alone, supply leakage per HG, WU, EN state
* ============================================================================

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* One driver for each state, each on its own supply. The inputs are held at
* the rails as the kit's buffers hold them, so a supply carries only its
* driver's leakage.
Vhigh     high 0  {vdd}

Vsupply0  vdd0 0  {vdd}
Vsupply1  vdd1 0  {vdd}
Vsupply2  vdd2 0  {vdd}
Vsupply3  vdd3 0  {vdd}
Vsupply4  vdd4 0  {vdd}
Vsupply5  vdd5 0  {vdd}
Vsupply6  vdd6 0  {vdd}
Vsupply7  vdd7 0  {vdd}

*        hg         wu         en
Xdut0    0    h0 l0 0    w0 s0 0    e0 d0  vdd0 0  mode_driver
Xdut1    high h1 l1 0    w1 s1 0    e1 d1  vdd1 0  mode_driver
Xdut2    0    h2 l2 high w2 s2 0    e2 d2  vdd2 0  mode_driver
Xdut3    high h3 l3 high w3 s3 0    e3 d3  vdd3 0  mode_driver
Xdut4    0    h4 l4 0    w4 s4 high e4 d4  vdd4 0  mode_driver
Xdut5    high h5 l5 0    w5 s5 high e5 d5  vdd5 0  mode_driver
Xdut6    0    h6 l6 high w6 s6 high e6 d6  vdd6 0  mode_driver
Xdut7    high h7 l7 high w7 s7 high e7 d7  vdd7 0  mode_driver

.control
set num_threads=1
save i(Vsupply0) i(Vsupply1) i(Vsupply2) i(Vsupply3) i(Vsupply4) i(Vsupply5) i(Vsupply6) i(Vsupply7)
tran 10n 2u

* ----------------------------------------------------------------------------
* Leakage, nA
* ----------------------------------------------------------------------------
* Taken from the second microsecond of a transient, after the delay
* capacitor has settled, never from the operating point alone.
meas tran i0 avg i(Vsupply0) from=1u to=2u
meas tran i1 avg i(Vsupply1) from=1u to=2u
meas tran i2 avg i(Vsupply2) from=1u to=2u
meas tran i3 avg i(Vsupply3) from=1u to=2u
meas tran i4 avg i(Vsupply4) from=1u to=2u
meas tran i5 avg i(Vsupply5) from=1u to=2u
meas tran i6 avg i(Vsupply6) from=1u to=2u
meas tran i7 avg i(Vsupply7) from=1u to=2u
let leak_off_wu0_hg0_na = -1e9*i0
let leak_off_wu0_hg1_na = -1e9*i1
let leak_off_wu1_hg0_na = -1e9*i2
let leak_off_wu1_hg1_na = -1e9*i3
let leak_on_wu0_hg0_na  = -1e9*i4
let leak_on_wu0_hg1_na  = -1e9*i5
let leak_on_wu1_hg0_na  = -1e9*i6
let leak_on_wu1_hg1_na  = -1e9*i7
let leak_off_na = max(max(leak_off_wu0_hg0_na, leak_off_wu0_hg1_na), max(leak_off_wu1_hg0_na, leak_off_wu1_hg1_na))
let leak_on_na  = max(max(leak_on_wu0_hg0_na, leak_on_wu0_hg1_na), max(leak_on_wu1_hg0_na, leak_on_wu1_hg1_na))

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "leak_off_wu0_hg0_na = $&leak_off_wu0_hg0_na"
echo "leak_off_wu0_hg1_na = $&leak_off_wu0_hg1_na"
echo "leak_off_wu1_hg0_na = $&leak_off_wu1_hg0_na"
echo "leak_off_wu1_hg1_na = $&leak_off_wu1_hg1_na"
echo "leak_on_wu0_hg0_na = $&leak_on_wu0_hg0_na"
echo "leak_on_wu0_hg1_na = $&leak_on_wu0_hg1_na"
echo "leak_on_wu1_hg0_na = $&leak_on_wu1_hg0_na"
echo "leak_on_wu1_hg1_na = $&leak_on_wu1_hg1_na"
echo "leak_off_na = $&leak_off_na"
echo "leak_on_na = $&leak_on_na"
.endc

.end
