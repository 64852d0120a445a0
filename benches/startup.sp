Bias cell start-up from power-down release and from a supply ramp
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/ota23.spice

* POWER-DOWN RELEASE AT 100 NS
* The last sample outside 5 % of the final current marks the start. The release figure counts
* from the end of the pd edge, and the ramp figure from the start of the ramp at 0 ns, so it
* holds the 200 ns ramp itself.
vdd vdd 0 {vdd}
vpdsrc pdsrc 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpd pdsrc pd 50
vcm vcm 0 0.6
vlo lo 0 0
vhi hi 0 {vdd}
xbias vdd 0 pd b1 b2 b3 vcmi bias
xdec vcmi 0 cap_cmim w=45u l=45u
vsense b1 ib1 0
xa1 vdd 0 vcmi vcmi a1p a1n vcm vcmi ib1 lo hi lo pd ota1
xa2 vdd 0 vcmi vcmi a2p a2n vcm vcmi b2 hi lo pd ota23
xa3 vdd 0 vcmi vcmi a3p a3n vcm vcmi b3 lo hi pd ota23

* SUPPLY RAMP FROM ZERO IN 200 NS, POWER-DOWN LOW
vramp vddr 0 pwl(0 0 200n {vdd})
vcmr vcmr 0 pwl(0 0 200n 0.6)
xbiasr vddr 0 lo r1 r2 r3 vcmir bias
xdecr vcmir 0 cap_cmim w=45u l=45u
vsenser r1 ir1 0
xr1 vddr 0 vcmir vcmir r1p r1n vcmr vcmir ir1 lo vddr lo lo ota1
xr2 vddr 0 vcmir vcmir r2p r2n vcmr vcmir r2 vddr lo lo ota23
xr3 vddr 0 vcmir vcmir r3p r3n vcmr vcmir r3 lo vddr lo ota23

.control
set num_threads=1
tran 1n 1u
let ip = i(vsense)
let ir = i(vsenser)
let n = length(ip)
let tp = vecmax((abs(ip/ip[n-1]-1) gt 0.05)*time)
let tr = vecmax((abs(ir/ir[n-1]-1) gt 0.05)*time)
let start_pd = (tp-100.5e-9)*1e9
let start_ramp = tr*1e9
echo "start_ns = $&start_pd"
echo "start_ns = $&start_ramp"
.endc
.end
