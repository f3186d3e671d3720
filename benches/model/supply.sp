* Supply and VMID paths of the gain stage and the inverter
.include @HEADER@
.include @NETLIST@
.param code=0

* VMID held by an ideal source, so that each path is seen alone
vdd vdd 0 dc {vdd} ac 1
xbias ibias_core ibias_inverter ibias_vmid pd pdb vdd 0 pga_bias
vsink_vmid vdd ibias_vmid dc 0
vmid vmid 0 dc {vdd/2} ac 0

* gain code
vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
rg1 g1d g1 1k
rg2 g2d g2 1k
ven end 0 dc {vlogic}
ren end en 1k
xdecoder g1 g2 en s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 pd pdb vdd 0 pga_decoder
xcw_s1 s1 0 cparasitic c=10f
xcw_s2 s2 0 cparasitic c=10f
xcw_s3 s3 0 cparasitic c=10f
xcw_s4 s4 0 cparasitic c=10f
xcw_cc2 cc2 0 cparasitic c=10f
xcw_cc3 cc3 0 cparasitic c=10f
xcw_cc4 cc4 0 cparasitic c=10f
xcw_cb2 cb2 0 cparasitic c=10f
xcw_cb3 cb3 0 cparasitic c=10f
xcw_cb4 cb4 0 cparasitic c=10f

* source at zero, gain stage and inverter as in the stage run
* The mid-supply of the loads is a DC source, so the ripple reaches only the blocks.
vsrc src vmid dc 0
rsrc src in 100
xcore in out out vmid s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 ibias_core pd vdd 0 pga_core
xinverter out outn outn vmid ibias_inverter pd vdd 0 pga_inverter
vmidb midb 0 {vdd/2}
cload out 0 2p
rload out midb 10k
cloadn outn 0 2p
rloadn outn midb 10k

.nodeset v(in)={vdd/2} v(out)={vdd/2} v(outn)={vdd/2}

.control
save v(out) v(outn) v(vdd) v(ibias_core)
foreach step 0 1 2 3
  alterparam code = $step
  reset

  * bias check
  op
  let vsg_core = v(vdd) - v(ibias_core)
  if vsg_core < 0.5
    echo "model supply: bias not started at code $step, core reference VSG $&vsg_core V"
    quit 1
  end

  * ripple on VDD
  alter @vdd[acmag] = 1
  alter @vmid[acmag] = 0
  ac dec 10 10k 2meg
  let d_re = real(v(out) - v(outn))
  let d_im = imag(v(out) - v(outn))
  wrdata supply_code{$step}.txt d_re d_im

  * ripple on VMID
  alter @vdd[acmag] = 0
  alter @vmid[acmag] = 1
  ac dec 10 10k 2meg
  let m_re = real(v(out) - v(outn))
  let m_im = imag(v(out) - v(outn))
  wrdata vmid_code{$step}.txt m_re m_im
end
.endc
.end
