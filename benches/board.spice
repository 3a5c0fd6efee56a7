* Decabo clocked board

* supply, reference and clocks through their source impedances
rsup vsupi vdd 1
rvcm vcmi vcm 20
rp1 p1i p1 50
rp1e p1ei p1e 50
rp2 p2i p2 50
rpd pdi pd 50

* input through 100 ohm a side
rinp vinpi vinp 100
rinn vinni vinn 100

* next-stage load, 1 pF of MIM a side
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
