* Decabo coherent sine input

* 1.09375 MHz, 7 cycles in 64 samples, 0.8 Vpp differential in for 1.6 Vpp out
vinp vinpi 0 sin(0.9 0.2 1.09375meg 0 0 0)
vinn vinni 0 sin(0.9 -0.2 1.09375meg 0 0 0)
