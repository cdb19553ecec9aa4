* gatedrive: source-gate drive of main device 5 at -15 dBm, chain preset near its settled state
.include benches/board.spice

.param amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, -15 / 10))}

VRF emf 0 sin(0 {amplitude} 915meg)
Xboard emf rf 0 board
Xdut rf vout 0 rectifier
RLOAD vout 0 1meg

* settled state at typ from the end of a 30 us run, so 2 us reach the periodic steady state
.ic v(vout)=2.4916
.ic v(xdut.n1)=0.1074 v(xdut.n2)=0.2953 v(xdut.n3)=0.5194 v(xdut.n4)=0.7567 v(xdut.n5)=1.0036 v(xdut.n6)=1.2506 v(xdut.n7)=1.5014 v(xdut.n8)=1.7501 v(xdut.n9)=2.0014 v(xdut.n10)=2.2505 v(xdut.n11)=2.4930
.ic v(xdut.g2)=0.1115 v(xdut.g3)=0.2915 v(xdut.g4)=0.5052 v(xdut.g5)=0.7413 v(xdut.g6)=0.9837 v(xdut.g7)=1.2326 v(xdut.g8)=1.4805 v(xdut.g9)=1.7315 v(xdut.g10)=1.9805 v(xdut.g11)=2.2235

* 80 steps per RF cycle, as in the pce bench: coarser steps pump the floating part of the gate nets
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xdut.n4) v(xdut.n5) v(xdut.g5) @n.xdut.xm5.nsg13_lv_pmos[ids]
tran 13.66p 2u 1.9u 13.66p
let ids5 = @n.xdut.xm5.nsg13_lv_pmos[ids]
wrdata gatedrive.txt v(xdut.n4) v(xdut.n5) v(xdut.g5) ids5
.endc
.end
