* Decabo core for the linear benches

* Core with its loops brought out in pairs
* Each pair is the driving side (ox, nx, px) and the driven side (outp/outn, ny, py) of one
* loop. The linear benches put their loop probes between them; core joins them. The bench
* file core_wires.spice gives the wire loads that the extracted core carries.
.subckt core_open vdd vss inp inn outp outn csp csn cfp cfn cmc vbp vbn vcn vcp vrefn vrefp
+ ox1 ox2 nx1 nx2 ny1 ny2 px1 px2 py1 py2
xota vdd vss inp inn ox1 ox2 cmc vbp vbn ny1 ny2 py1 py2 s1 s2 f1 f2 ota_main
xbn vdd vss s1 s2 nx1 nx2 ny1 ny2 vbp vbn vcn vcp vrefn booster_n
xbp vdd vss f1 f2 px1 px2 py1 py2 vbp vbn vcn vcp vrefp booster_p
xarray vss inp inn outp outn csp csn cfp cfn core_array
xwires vss inp inn outp outn csp csn cfp cfn f1 f2 s1 s2 nx1 nx2 px1 px2 core_wires
.ends core_open
