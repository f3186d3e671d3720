* THD floor of the bench settings on a linear network
vsrc src 0 dc 0 sin(0 50m @TONE@)
rsrc src in 100
e1 amp 0 in 0 -10
rout amp outp 1k
cout outp 0 20p
e2 outn 0 outp 0 -1

@OPTIONS@
@TRAN@

.control
run
linearize v(outp) v(outn)
let vdiff = v(outp)-v(outn)
wrdata thd.txt vdiff
.endc
.end
