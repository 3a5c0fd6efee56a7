* Decabo coherent sine input

* 0.8 Vpp differential in for 1.6 Vpp out, at the deck's fin
vinp vinpi 0 sin(0.9 0.2 {fin} 0 0 0)
vinn vinni 0 sin(0.9 -0.2 {fin} 0 0 0)
