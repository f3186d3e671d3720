* Bench harness around rx_pga
xdut vdd 0 in vmid outp outn g1 g2 en rx_pga

* source return and VMID pin
rsrc src in 100
cvmid vmid 0 10p

* receive filter input on each output
vmidb midb 0 {vdd/2}
cloadp outp 0 2p
rloadp outp midb 10k
cloadn outn 0 2p
rloadn outn midb 10k

* gain-code drivers, the deck's vg1 and vg2, through the pin resistance
rg1 g1d g1 1k
rg2 g2d g2 1k

* enable held high through the pin resistance
ven end 0 dc {vlogic}
ren end en 1k
