* rx_pga model card for the tests
.model rx_pga_fitted rx_pga (
+ gain0=0.5
+ pole0=2e+07
+ rin0=20000
+ vos0=0
+ white0=1e-16
+ flicker0=1e-13
+ k2_0=0.002
+ k3_0=0.004
+ gain1=1.581
+ pole1=1e+07
+ rin1=8000
+ vos1=0
+ white1=1e-16
+ flicker1=1e-13
+ k2_1=0.002
+ k3_1=0.004
+ gain2=5
+ pole2=5e+06
+ rin2=3000
+ vos2=0
+ white2=1e-16
+ flicker2=1e-13
+ k2_2=0.002
+ k3_2=0.004
+ gain3=15.81
+ pole3=2e+06
+ rin3=1060
+ vos3=0
+ white3=1e-16
+ flicker3=1e-13
+ k2_3=0.002
+ k3_3=0.004
+ headroom_high=0.3
+ headroom_low=0.3
+ clip_corner=0.02
+ rout=1
+ vmid_ratio=0.5
+ rvmid=10
+ iq=0.0027
+ vlogic_threshold=1.65
+ tap_share0=0.918
+ tap_share1=0.857
+ tap_share2=0.667
+ tap_share3=0
+ inverter_gain=1
+ inverter_pole=1e+12
+ inverter_headroom_high=0.3
+ inverter_headroom_low=0.3
+ inverter_clip_corner=0.02
+ vmid_source=1
+ vmid_sink=1
+ junction_current=0
+ junction_slope=0.04
+ tap_pole=1e+12
+ vlogic_width=0.05 )
