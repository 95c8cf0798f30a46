comparator input-referred noise estimate at the last decision's common mode

* Estimate, not a periodic noise analysis. The comparator is biased in its
* evaluation state (clk high, tail on) and each preamplifier output is held
* by a noiseless resistor at half the latch trip level, which stands for the
* middle of the integration. vtrip is the dp level where the latch
* pull-downs start to conduct, read from a transient at tt. Over an
* integration time T the preamplifier acts as a boxcar integrator with noise
* bandwidth 1/(2T) and gain gm*T/C. The held stage has R*C = T/2 and gain
* gm*R, so T and the gain follow from the pole and the low-frequency gain of
* an AC run. The input-referred spectrum is then integrated from 1 kHz to
* 1/(2T). The latch is still precharged in this state, so its own noise is
* left out.

.param vcm=0.06 vtrip=0.44
.csparam trip={vtrip}
.options klu=0

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff sp cm dc 0 ac 1
rsp sp inp 200 noisy=0
rsn cm inn 200 noisy=0

* sampled kT/C belongs to the array, so the source resistors are noiseless
* and the top plates are left out, which keeps the input reference flat

vck ck 0 {vdd}
xdrv clk ck vdd 0 sg13g2_buf_4
xdut inp inn clk outp outn valid vdd 0 comparator
xloadp op outp vdd 0 sg13g2_inv_1
xloadn on outn vdd 0 sg13g2_inv_1
xload1 v1 valid vdd 0 sg13g2_inv_1
xload2 v2 valid vdd 0 sg13g2_inv_1

* output holds
rhp xdut.dp 0 2k noisy=0
rhn xdut.dn 0 2k noisy=0

.control
set num_threads=1
let vmid = 0.5*trip
op
let vheld = v(xdut.dp)
if vheld le 0.01
  echo "no bias: dp did not rise"
  quit 1
end
let rhold = 2000*vmid/vheld
set rhold = "$&rhold"
alter rhp = $rhold
alter rhn = $rhold
op
let vheld = v(xdut.dp)
let vheldn = v(xdut.dn)
echo "dp held at $&vheld V, dn at $&vheldn V, with $rhold ohm"

ac dec 50 1e3 1e11
let av = abs(v(xdut.dp,xdut.dn))
let av0 = av[0]
let f3db = -1
meas ac f3db when av=av0/sqrt(2) fall=1
if f3db le 0
  echo "no pole found"
  quit 1
end
let tint = 2/(2*pi*f3db)
let bw = 1/(2*tint)
let gain = 2*av0
let tint_ps = tint*1e12
let bw_ghz = bw*1e-9

set gain = "$&gain"
set tint_ps = "$&tint_ps"
set bw_ghz = "$&bw_ghz"
noise v(xdut.dp,xdut.dn) vdiff dec 50 1e3 $&bw
setplot previous
let density = inoise_spectrum^2
let f = frequency
let points = length(f)
if points lt 10
  echo "noise sweep too short"
  quit 1
end

* trapezoid sum, because inoise_total is unreliable where the spectrum
* falls close to 1/f
let total = 0
let k = 0
let steps = points - 1
repeat $&steps
  let total = total + 0.5*(density[k] + density[k+1])*(f[k+1] - f[k])
  let k = k + 1
end
let noise_mv = sqrt(total)*1e3
let white_nv = inoise_spectrum[points-1]*1e9

echo "gain = $gain"
echo "tint_ps = $tint_ps"
echo "bw_ghz = $bw_ghz"
print white_nv
print noise_mv
.endc
.end
