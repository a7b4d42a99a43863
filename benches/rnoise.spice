Amris resistor noise bench

* one rppd and one rhigh, each alone on a 0 A source
Ippd 0 ppd dc 0 ac 1
Xppd ppd 0 0 rppd w=2u l=75u
Ihigh 0 high dc 0 ac 1
Xhigh high 0 0 rhigh w=2u l=10.8u

* circuit temperature as a voltage
Btemp temp 0 v=temper
Rtemp temp 0 1meg

* KLU returns zero noise from the kit's Verilog-A resistors, so force Sparse.
.option sparse method=gear reltol=1e-4
.control
set num_threads=1
setplot new
set results = $curplot
let rppd_ohm = 0
let rhigh_ohm = 0
let temp_c = 0
let rppd_density = 0
let rhigh_density = 0

* measure each resistor with 1 uA
echo "resistance at 1 uA"
alter ippd dc = 1u
alter ihigh dc = 1u
op
let {$results}.rppd_ohm = v(ppd) / 1u
let {$results}.rhigh_ohm = v(high) / 1u
let {$results}.temp_c = v(temp)
destroy $curplot
alter ippd dc = 0
alter ihigh dc = 0

* noise at 1 MHz, where a resistor without current has no flicker
echo "rppd noise"
noise v(ppd) ippd dec 10 1k 1meg
setplot noise1
let {$results}.rppd_density = onoise_spectrum[length(onoise_spectrum) - 1]
echo "rhigh noise"
noise v(high) ihigh dec 10 1k 1meg
setplot noise3
let {$results}.rhigh_density = onoise_spectrum[length(onoise_spectrum) - 1]

* compare with sqrt(4 k T R)
setplot $results
let rppd_noise_ratio = rppd_density / sqrt(4 * boltz * (temp_c - kelvin) * rppd_ohm)
let rhigh_noise_ratio = rhigh_density / sqrt(4 * boltz * (temp_c - kelvin) * rhigh_ohm)
let rppd_noise_nv = rppd_density * 1e9
let rhigh_noise_nv = rhigh_density * 1e9
echo "temp_c = $&temp_c"
echo "rppd_ohm = $&rppd_ohm"
echo "rhigh_ohm = $&rhigh_ohm"
echo "rppd_noise_nv = $&rppd_noise_nv"
echo "rhigh_noise_nv = $&rhigh_noise_nv"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
.endc
.end
