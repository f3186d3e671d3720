* rx_pga model card for the tests
.model rx_pga_fitted rx_pga (
+ gain0=1
+ pole0=2e+07
+ rin0=20000
+ vos0=0
+ white0=1e-16
+ flicker0=1e-13
+ k2_0=0.001
+ k3_0=0.001
+ gain1=3.162
+ pole1=1e+07
+ rin1=8000
+ vos1=0
+ white1=1e-16
+ flicker1=1e-13
+ k2_1=0.001
+ k3_1=0.001
+ gain2=10
+ pole2=5e+06
+ rin2=3000
+ vos2=0
+ white2=1e-16
+ flicker2=1e-13
+ k2_2=0.001
+ k3_2=0.001
+ gain3=31.62
+ pole3=2e+06
+ rin3=1060
+ vos3=0
+ white3=1e-16
+ flicker3=1e-13
+ k2_3=0.001
+ k3_3=0.001
+ headroom_high=0.3
+ headroom_low=0.3
+ clip_corner=0.02
+ rout=1
+ vmid_ratio=0.5
+ rvmid=10
+ iq=0.0027
+ vlogic_threshold=1.65
+ vlogic_width=0.05 )
