* Stand-in for betaref in the recovery bench, with a VREF of known settling
* Once its supply has been below 2 V, VREF sits standin_error under standin_vref and from the end of
* the supply's return (dip_back, the bench's parameter) settles towards standin_vref * (1 - standin_rest)
* with time constant standin_tau.
.param standin_vref=0.6 standin_error=0.2 standin_rest=0 standin_tau=20u standin_offset=0 standin_vrs=0.12

.subckt betaref VDD VSS VREF TRIM[3] TRIM[2] TRIM[1] TRIM[0]
* labelled nets at their running levels
Vgn vgn VSS 0.75
Vr1 vr1 vgn {standin_offset}
Vrs vrs VSS {standin_vrs}
Rgp vgp VDD 1Meg
Rcp vcp VDD 1Meg
Rout vout VSS 1Meg
Rtb vtb VSS 1Meg
Rsu vsu VSS 1Meg
Rsc vsc VSS 1Meg
Rtrim3 TRIM[3] VSS 1Meg
Rtrim2 TRIM[2] VSS 1Meg
Rtrim1 TRIM[1] VSS 1Meg
Rtrim0 TRIM[0] VSS 1Meg

* dip memory
* dipped charges to 1 V within a few microseconds while VDD is below 2 V and then holds.
Bdipped VSS dipped I=(V(VDD, VSS) < 2) * (1 - V(dipped, VSS)) * 1m
Cdipped dipped VSS 1n

Bvref VREF VSS V={standin_vref} * (1 - {standin_rest} * V(dipped, VSS)
+ - {standin_error} * V(dipped, VSS) * exp(-max(time - {dip_back}, 0) / {standin_tau}))
.ends betaref
