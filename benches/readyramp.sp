* readyramp: limiter held off while 10 uA charges the storage node with the reference absent

* 10 pF of storage and 6 pF for the chain's own capacitors, empty at the start
CSTOR vstor 0 16p

* harvest: 10 uA from 1 us on (0.6 V/us), with a 10 Mohm source resistance
IHARVEST 0 harvest pwl(0 0 1u 0 1.2u 10u)
RHARVEST harvest 0 10meg
RFEED harvest feed 1
VFEED feed vstor 0

* reference not started: VREF and VBN held at 0 V through a source impedance
VABSENT absent 0 0
RVREF absent vref 100k
RVBN absent vbn 100k

VAMMETER vstor vstor_limiter 0
Xlimiter vstor_limiter vref vbn 0 limiter
XCW_VREF vref 0 cparasitic c=5f
XCW_VBN vbn 0 cparasitic c=5f

.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14
.control
* The run stops near 3.15 V, so nothing above the hv rating is simulated.
tran 2n 6.3u 0 10n

* a failed measure keeps -100, and a VSTOR held below 2.9 V fails here
let t_top = -100
meas tran t_top when v(vstor)=2.9 rise=1
if t_top < -99
  echo "readyramp: VSTOR never reaches 2.9 V"
  quit 1
end
let qlimiter_c = -100
let qharvest_c = -100
let vready_v = -100
meas tran qlimiter_c integ i(vammeter) from=1u to=$&t_top
meas tran qharvest_c integ i(vfeed) from=1u to=$&t_top
meas tran vready_v max v(xlimiter.ready) from=1u to=$&t_top
if qlimiter_c < -99 or qharvest_c < -99 or vready_v < -99
  echo "readyramp: limiter charge not measured"
  quit 1
end
let harvest_taken_pct = 100 * qlimiter_c / qharvest_c
let t_top_us = 1e6 * t_top
echo "harvest_taken_pct = $&harvest_taken_pct"
echo "vready_max_v = $&vready_v"
echo "t_top_us = $&t_top_us"
.endc
.end
