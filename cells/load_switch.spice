* load_switch: PMOS header from VSTOR to VLOAD, closed while PG is high

.subckt load_switch VDD PG VLOAD VSS

* PG inverter
XPINV gate PG VDD VDD sg13_hv_pmos w=0.3u l=4u         $ long L limits crowbar while PG sits mid-rail and keeps PG load small
XNINV gate PG VSS VSS sg13_hv_nmos w=0.3u l=4u         $ long L for the same reason, pulls the header gate low when PG is high

* header
XPHEAD VLOAD gate VDD VDD sg13_hv_pmos w=40u l=0.5u ng=8  $ Ron below 500 ohm at 1.6 V and 100 uA, short L for area

.ends load_switch
