* Behavioural pump: 0.4 mA each way, hold to vmid
.subckt cp up upb dn dnb en ref_ok hold icp_ref vmid vctrl vdd vss
rref icp_ref vss 30k
bup vss vctrl i=0.4m*(v(up)>0.9 ? 1 : 0)*(v(en)>0.9 ? 1 : 0)
bdn vctrl vss i=0.4m*(v(dn)>0.9 ? 1 : 0)*(v(en)>0.9 ? 1 : 0)
bhold vctrl vss i=(v(hold)>0.9 ? 1 : 0)*(v(vctrl)-v(vmid))/1k
.ends cp
