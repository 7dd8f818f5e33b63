* cicada-rx driver leakage testbench: supply current in every static state
* ============================================================================
* driver_leakage.sp   mode driver alone, supply leakage per HG, MG, WU, EN
* ============================================================================

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* One driver for each state, each on its own supply. The inputs are held at
* the rails as the kit's buffers hold them, so a supply carries only its
* driver's leakage. Each output carries nothing.
Vhigh      high 0  {vdd}

Vsupply0  vdd0  0  {vdd}
Vsupply1  vdd1  0  {vdd}
Vsupply2  vdd2  0  {vdd}
Vsupply3  vdd3  0  {vdd}
Vsupply4  vdd4  0  {vdd}
Vsupply5  vdd5  0  {vdd}
Vsupply6  vdd6  0  {vdd}
Vsupply7  vdd7  0  {vdd}
Vsupply8  vdd8  0  {vdd}
Vsupply9  vdd9  0  {vdd}
Vsupply10 vdd10 0  {vdd}
Vsupply11 vdd11 0  {vdd}
Vsupply12 vdd12 0  {vdd}
Vsupply13 vdd13 0  {vdd}
Vsupply14 vdd14 0  {vdd}
Vsupply15 vdd15 0  {vdd}

*          hg            mg         wu             en
Xdut0      0    h0  l0   0    m0    0    w0  s0    0    e0  d0   vdd0 0  mode_driver
Xdut1      0    h1  l1   high m1    0    w1  s1    0    e1  d1   vdd1 0  mode_driver
Xdut2      high h2  l2   0    m2    0    w2  s2    0    e2  d2   vdd2 0  mode_driver
Xdut3      high h3  l3   high m3    0    w3  s3    0    e3  d3   vdd3 0  mode_driver
Xdut4      0    h4  l4   0    m4    high w4  s4    0    e4  d4   vdd4 0  mode_driver
Xdut5      0    h5  l5   high m5    high w5  s5    0    e5  d5   vdd5 0  mode_driver
Xdut6      high h6  l6   0    m6    high w6  s6    0    e6  d6   vdd6 0  mode_driver
Xdut7      high h7  l7   high m7    high w7  s7    0    e7  d7   vdd7 0  mode_driver
Xdut8      0    h8  l8   0    m8    0    w8  s8    high e8  d8   vdd8 0  mode_driver
Xdut9      0    h9  l9   high m9    0    w9  s9    high e9  d9   vdd9 0  mode_driver
Xdut10     high h10 l10  0    m10   0    w10 s10   high e10 d10  vdd10 0  mode_driver
Xdut11     high h11 l11  high m11   0    w11 s11   high e11 d11  vdd11 0  mode_driver
Xdut12     0    h12 l12  0    m12   high w12 s12   high e12 d12  vdd12 0  mode_driver
Xdut13     0    h13 l13  high m13   high w13 s13   high e13 d13  vdd13 0  mode_driver
Xdut14     high h14 l14  0    m14   high w14 s14   high e14 d14  vdd14 0  mode_driver
Xdut15     high h15 l15  high m15   high w15 s15   high e15 d15  vdd15 0  mode_driver

.control
set num_threads=1
save i(Vsupply0) i(Vsupply1) i(Vsupply2) i(Vsupply3) i(Vsupply4) i(Vsupply5) i(Vsupply6) i(Vsupply7) i(Vsupply8) i(Vsupply9) i(Vsupply10) i(Vsupply11) i(Vsupply12) i(Vsupply13) i(Vsupply14) i(Vsupply15)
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
meas tran i8 avg i(Vsupply8) from=1u to=2u
meas tran i9 avg i(Vsupply9) from=1u to=2u
meas tran i10 avg i(Vsupply10) from=1u to=2u
meas tran i11 avg i(Vsupply11) from=1u to=2u
meas tran i12 avg i(Vsupply12) from=1u to=2u
meas tran i13 avg i(Vsupply13) from=1u to=2u
meas tran i14 avg i(Vsupply14) from=1u to=2u
meas tran i15 avg i(Vsupply15) from=1u to=2u
let leak_off_wu0_hg0_mg0_na = -1e9*i0
let leak_off_wu0_hg0_mg1_na = -1e9*i1
let leak_off_wu0_hg1_mg0_na = -1e9*i2
let leak_off_wu0_hg1_mg1_na = -1e9*i3
let leak_off_wu1_hg0_mg0_na = -1e9*i4
let leak_off_wu1_hg0_mg1_na = -1e9*i5
let leak_off_wu1_hg1_mg0_na = -1e9*i6
let leak_off_wu1_hg1_mg1_na = -1e9*i7
let leak_on_wu0_hg0_mg0_na  = -1e9*i8
let leak_on_wu0_hg0_mg1_na  = -1e9*i9
let leak_on_wu0_hg1_mg0_na  = -1e9*i10
let leak_on_wu0_hg1_mg1_na  = -1e9*i11
let leak_on_wu1_hg0_mg0_na  = -1e9*i12
let leak_on_wu1_hg0_mg1_na  = -1e9*i13
let leak_on_wu1_hg1_mg0_na  = -1e9*i14
let leak_on_wu1_hg1_mg1_na  = -1e9*i15
let leak_off_na = max(max(max(leak_off_wu0_hg0_mg0_na, leak_off_wu0_hg0_mg1_na), max(leak_off_wu0_hg1_mg0_na, leak_off_wu0_hg1_mg1_na)), max(max(leak_off_wu1_hg0_mg0_na, leak_off_wu1_hg0_mg1_na), max(leak_off_wu1_hg1_mg0_na, leak_off_wu1_hg1_mg1_na)))
let leak_on_na  = max(max(max(leak_on_wu0_hg0_mg0_na, leak_on_wu0_hg0_mg1_na), max(leak_on_wu0_hg1_mg0_na, leak_on_wu0_hg1_mg1_na)), max(max(leak_on_wu1_hg0_mg0_na, leak_on_wu1_hg0_mg1_na), max(leak_on_wu1_hg1_mg0_na, leak_on_wu1_hg1_mg1_na)))

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "leak_off_wu0_hg0_mg0_na = $&leak_off_wu0_hg0_mg0_na"
echo "leak_off_wu0_hg0_mg1_na = $&leak_off_wu0_hg0_mg1_na"
echo "leak_off_wu0_hg1_mg0_na = $&leak_off_wu0_hg1_mg0_na"
echo "leak_off_wu0_hg1_mg1_na = $&leak_off_wu0_hg1_mg1_na"
echo "leak_off_wu1_hg0_mg0_na = $&leak_off_wu1_hg0_mg0_na"
echo "leak_off_wu1_hg0_mg1_na = $&leak_off_wu1_hg0_mg1_na"
echo "leak_off_wu1_hg1_mg0_na = $&leak_off_wu1_hg1_mg0_na"
echo "leak_off_wu1_hg1_mg1_na = $&leak_off_wu1_hg1_mg1_na"
echo "leak_on_wu0_hg0_mg0_na = $&leak_on_wu0_hg0_mg0_na"
echo "leak_on_wu0_hg0_mg1_na = $&leak_on_wu0_hg0_mg1_na"
echo "leak_on_wu0_hg1_mg0_na = $&leak_on_wu0_hg1_mg0_na"
echo "leak_on_wu0_hg1_mg1_na = $&leak_on_wu0_hg1_mg1_na"
echo "leak_on_wu1_hg0_mg0_na = $&leak_on_wu1_hg0_mg0_na"
echo "leak_on_wu1_hg0_mg1_na = $&leak_on_wu1_hg0_mg1_na"
echo "leak_on_wu1_hg1_mg0_na = $&leak_on_wu1_hg1_mg0_na"
echo "leak_on_wu1_hg1_mg1_na = $&leak_on_wu1_hg1_mg1_na"
echo "leak_off_na = $&leak_off_na"
echo "leak_on_na = $&leak_on_na"
.endc

.end
