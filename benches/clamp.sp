* clamp: limiter current at 2.0 V, then 10 uA of harvest into the storage node
.include benches/pads.spice

* storage charged to 1.2 V, held while the reference starts, then held at 2.0 V until released at 400 us
VSUPPLY supply 0 pwl(0 0 2u 1.2 150u 1.2 158u 2.0)
SSUPPLY supply vstor release 0 charger
VRELEASE release 0 pwl(0 1 {400u - 10n} 1 400u 0)
.model charger sw vt=0.5 vh=0.1 ron=1k roff=1e13

* 10 pF of storage and 6 pF for the chain's own capacitors
CSTOR vstor 0 16p

* harvest: 10 uA from 400 us on, with a 10 Mohm source resistance
IHARVEST 0 harvest pwl(0 0 400u 0 400.2u 10u)
RHARVEST harvest 0 10meg
RFEED harvest vstor 1

Xreference vstor vref vbn 0 reference
VAMMETER vstor vstor_limiter 0
Xlimiter vstor_limiter vref vbn 0 limiter
XCW_VREF vref 0 cparasitic c=5f
XCW_VBN vbn 0 cparasitic c=5f

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14
.control
tran 20n 440u 0 50n
meas tran ilimiter_a avg i(vammeter) from=350u to=400u
meas tran clamp_peak_v max v(vstor) from=400u to=440u
meas tran clamp_v avg v(vstor) from=435u to=440u
meas tran ishunt_a avg i(vammeter) from=435u to=440u
let ilimiter_2v_na = 1e9 * ilimiter_a
let ishunt_ua = 1e6 * ishunt_a
echo "ilimiter_2v_na = $&ilimiter_2v_na"
echo "ishunt_ua = $&ishunt_ua"
.endc
.end
