# Noise of each device at 200 pA and 70 C, schematic

Made by `make noise-shares`, in log-intensity units rms.

```
ff_hot_temp_70.0:
noise_rms = 0.0138253
noise_photodiode = 0.00828301
share of n.xphoto.xfb.nsg13_hv_pmos: 0.00848286
share of n.xphoto.xclamp.nsg13_hv_nmos: 0.00375515
share of n.xphoto.xload_a.nsg13_hv_pmos: 0.000854506
share of n.xphoto.xload_b.nsg13_hv_pmos: 0.00113806
share of n.xpreamp.xfollower1.nsg13_hv_nmos: 0.00116287
share of n.xpreamp.xsink1_a.nsg13_hv_nmos: 0.000824271
share of n.xpreamp.xsink1_b.nsg13_hv_nmos: 0.00108507
share of n.xpreamp.xdriver1.nsg13_hv_pmos: 0.00111227
share of n.xpreamp.xload1_a.nsg13_hv_nmos: 0.00039781
share of n.xpreamp.xload1_b.nsg13_hv_nmos: 0.000312762
share of n.xpreamp.xload1_c.nsg13_hv_nmos: 0.000330266
share of n.xpreamp.xload1_d.nsg13_hv_nmos: 0.000350093
share of n.xdiff.xm1.nsg13_hv_nmos: 0.000254693
share of n.xdiff.xm2.nsg13_hv_nmos: 0.0002489
share of n.xbias_frontend.xload.nsg13_hv_pmos: 0.0020452
share of n.xbias_frontend.xsf.xmaster.nsg13_hv_nmos: 0.00121339
noise_other = 0.00487139
ss_hot_temp_70.0:
noise_rms = 0.0134612
noise_photodiode = 0.0079861
share of n.xphoto.xfb.nsg13_hv_pmos: 0.00819955
share of n.xphoto.xclamp.nsg13_hv_nmos: 0.00353639
share of n.xphoto.xload_a.nsg13_hv_pmos: 0.000777723
share of n.xphoto.xload_b.nsg13_hv_pmos: 0.00103067
share of n.xpreamp.xfollower1.nsg13_hv_nmos: 0.00118296
share of n.xpreamp.xsink1_a.nsg13_hv_nmos: 0.000840447
share of n.xpreamp.xsink1_b.nsg13_hv_nmos: 0.00103496
share of n.xpreamp.xdriver1.nsg13_hv_pmos: 0.00112851
share of n.xpreamp.xload1_a.nsg13_hv_nmos: 0.000430241
share of n.xpreamp.xload1_b.nsg13_hv_nmos: 0.000316018
share of n.xpreamp.xload1_c.nsg13_hv_nmos: 0.000326664
share of n.xpreamp.xload1_d.nsg13_hv_nmos: 0.000342891
share of n.xdiff.xm1.nsg13_hv_nmos: 0.000245113
share of n.xdiff.xm2.nsg13_hv_nmos: 0.000240618
share of n.xbias_frontend.xload.nsg13_hv_pmos: 0.00211743
share of n.xbias_frontend.xsf.xmaster.nsg13_hv_nmos: 0.00120168
noise_other = 0.00500146
tt_temp_70.0:
noise_rms = 0.0136353
noise_photodiode = 0.00813512
share of n.xphoto.xfb.nsg13_hv_pmos: 0.00834501
share of n.xphoto.xclamp.nsg13_hv_nmos: 0.00363966
share of n.xphoto.xload_a.nsg13_hv_pmos: 0.000814115
share of n.xphoto.xload_b.nsg13_hv_pmos: 0.00108162
share of n.xpreamp.xfollower1.nsg13_hv_nmos: 0.00117096
share of n.xpreamp.xsink1_a.nsg13_hv_nmos: 0.000828819
share of n.xpreamp.xsink1_b.nsg13_hv_nmos: 0.00105585
share of n.xpreamp.xdriver1.nsg13_hv_pmos: 0.00111636
share of n.xpreamp.xload1_a.nsg13_hv_nmos: 0.000412666
share of n.xpreamp.xload1_b.nsg13_hv_nmos: 0.000313124
share of n.xpreamp.xload1_c.nsg13_hv_nmos: 0.000327113
share of n.xpreamp.xload1_d.nsg13_hv_nmos: 0.000345057
share of n.xdiff.xm1.nsg13_hv_nmos: 0.000248428
share of n.xdiff.xm2.nsg13_hv_nmos: 0.000243392
share of n.xbias_frontend.xload.nsg13_hv_pmos: 0.00208245
share of n.xbias_frontend.xsf.xmaster.nsg13_hv_nmos: 0.00120264
noise_other = 0.00491992
```
