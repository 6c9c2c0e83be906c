* GENERATED FILE, DO NOT EDIT BY HAND
* written by channel/channel.py from the stripline parameters in that script
* 12 cm coupled stripline, vector fit of order 16 with the delay taken out
* lossless coupled line behind the fit, delay 788.832 ps
*
.subckt channel inp inn outp outn
xloss inp inn midp midn channel_loss
* two even-mode lines to ground and one across the pair for the odd mode
* (exact for stripline, where both modes travel at one speed)
tp midp 0 outp 0 z0=56.1484 td=7.888320e-10 rel=10
tn midn 0 outn 0 z0=56.1484 td=7.888320e-10 rel=10
tpn midp midn outp outn z0=1022.71 td=7.888320e-10 rel=10
.ends channel
*
* EQUIVALENT CIRCUIT FOR VECTOR FITTED S-MATRIX
* Created using scikit-rf vectorFitting.py
*
.SUBCKT channel_loss p1 p2 p3 p4
*
* Port network for port 1
V1 p1 s1 0
R1 s1 0 50
Gd1_1 0 s1 p1 0 -2.674894749e-06
Fd1_1 0 s1 V1 -0.0001337447375
Gr1_re_1_1 0 s1 x1_re_a1 0 2283373448
Gr1_im_1_1 0 s1 x1_im_a1 0 8386925665
Gr2_re_1_1 0 s1 x2_re_a1 0 3122604620
Gr2_im_1_1 0 s1 x2_im_a1 0 3663346867
Gr3_1_1 0 s1 x3_a1 0 1345454875
Gr4_1_1 0 s1 x4_a1 0 -418790105.2
Gr5_1_1 0 s1 x5_a1 0 55240984.83
Gr6_re_1_1 0 s1 x6_re_a1 0 466038.7293
Gr6_im_1_1 0 s1 x6_im_a1 0 -1978104.686
Gr7_re_1_1 0 s1 x7_re_a1 0 -696101.7351
Gr7_im_1_1 0 s1 x7_im_a1 0 3083040.896
Gr8_re_1_1 0 s1 x8_re_a1 0 4745003.132
Gr8_im_1_1 0 s1 x8_im_a1 0 -22365963.47
Gr9_1_1 0 s1 x9_a1 0 -24690978.4
Gr10_1_1 0 s1 x10_a1 0 -4608723.575
Gr11_1_1 0 s1 x11_a1 0 -296309.3699
Gd1_2 0 s1 p2 0 4.726863617e-07
Fd1_2 0 s1 V2 2.363431808e-05
Gr1_re_1_2 0 s1 x1_re_a2 0 1713197144
Gr1_im_1_2 0 s1 x1_im_a2 0 5995086946
Gr2_re_1_2 0 s1 x2_re_a2 0 2339555275
Gr2_im_1_2 0 s1 x2_im_a2 0 2800560010
Gr3_1_2 0 s1 x3_a2 0 1112145390
Gr4_1_2 0 s1 x4_a2 0 -358323739.8
Gr5_1_2 0 s1 x5_a2 0 38044008.92
Gr6_re_1_2 0 s1 x6_re_a2 0 -411165.8186
Gr6_im_1_2 0 s1 x6_im_a2 0 -214251.8887
Gr7_re_1_2 0 s1 x7_re_a2 0 -1000139.354
Gr7_im_1_2 0 s1 x7_im_a2 0 -338940.349
Gr8_re_1_2 0 s1 x8_re_a2 0 -1149719.823
Gr8_im_1_2 0 s1 x8_im_a2 0 -1962031.889
Gr9_1_2 0 s1 x9_a2 0 -17254446.1
Gr10_1_2 0 s1 x10_a2 0 310464.2924
Gr11_1_2 0 s1 x11_a2 0 -3068.106071
Gd1_3 0 s1 p3 0 3.999959697e-06
Fd1_3 0 s1 V3 0.0001999979849
Gr1_re_1_3 0 s1 x1_re_a3 0 -1.803414418e+10
Gr1_im_1_3 0 s1 x1_im_a3 0 1.014933403e+10
Gr2_re_1_3 0 s1 x2_re_a3 0 1.017271691e+10
Gr2_im_1_3 0 s1 x2_im_a3 0 6.013089295e+10
Gr3_1_3 0 s1 x3_a3 0 1.766357009e+10
Gr4_1_3 0 s1 x4_a3 0 2517431730
Gr5_1_3 0 s1 x5_a3 0 265134457.9
Gr6_re_1_3 0 s1 x6_re_a3 0 162002.021
Gr6_im_1_3 0 s1 x6_im_a3 0 270580.393
Gr7_re_1_3 0 s1 x7_re_a3 0 360416.2215
Gr7_im_1_3 0 s1 x7_im_a3 0 36279.72581
Gr8_re_1_3 0 s1 x8_re_a3 0 331734.4427
Gr8_im_1_3 0 s1 x8_im_a3 0 1779859.358
Gr9_1_3 0 s1 x9_a3 0 47562445.36
Gr10_1_3 0 s1 x10_a3 0 4660666.767
Gr11_1_3 0 s1 x11_a3 0 304162.7507
Gd1_4 0 s1 p4 0 -7.385552132e-07
Fd1_4 0 s1 V4 -3.692776066e-05
Gr1_re_1_4 0 s1 x1_re_a4 0 764736587.1
Gr1_im_1_4 0 s1 x1_im_a4 0 -2118379610
Gr2_re_1_4 0 s1 x2_re_a4 0 -1597500100
Gr2_im_1_4 0 s1 x2_im_a4 0 -397476174.2
Gr3_1_4 0 s1 x3_a4 0 837182347.3
Gr4_1_4 0 s1 x4_a4 0 -258359765.6
Gr5_1_4 0 s1 x5_a4 0 69644740.6
Gr6_re_1_4 0 s1 x6_re_a4 0 -526576.8419
Gr6_im_1_4 0 s1 x6_im_a4 0 -466146.3671
Gr7_re_1_4 0 s1 x7_re_a4 0 -1422430.574
Gr7_im_1_4 0 s1 x7_im_a4 0 -333860.9729
Gr8_re_1_4 0 s1 x8_re_a4 0 -1124590.766
Gr8_im_1_4 0 s1 x8_im_a4 0 -4122594.762
Gr9_1_4 0 s1 x9_a4 0 -24220664.74
Gr10_1_4 0 s1 x10_a4 0 321748.6026
Gr11_1_4 0 s1 x11_a4 0 -10903.23228
*
* State networks driven by port 1
Cx1_re_a1 x1_re_a1 0 1
Gx1_re_a1 0 x1_re_a1 p1 0 0.1414213562
Fx1_re_a1 0 x1_re_a1 V1 7.071067812
Rp1_re_re_a1 0 x1_re_a1 2.885245222e-12
Gp1_re_im_a1 0 x1_re_a1 x1_im_a1 0 3.138600003e+11
Cx1_im_a1 x1_im_a1 0 1
Gp1_im_re_a1 0 x1_im_a1 x1_re_a1 0 -3.138600003e+11
Rp1_im_im_a1 0 x1_im_a1 2.885245222e-12
Cx2_re_a1 x2_re_a1 0 1
Gx2_re_a1 0 x2_re_a1 p1 0 0.1414213562
Fx2_re_a1 0 x2_re_a1 V1 7.071067812
Rp2_re_re_a1 0 x2_re_a1 6.01036124e-12
Gp2_re_im_a1 0 x2_re_a1 x2_im_a1 0 8.08005024e+10
Cx2_im_a1 x2_im_a1 0 1
Gp2_im_re_a1 0 x2_im_a1 x2_re_a1 0 -8.08005024e+10
Rp2_im_im_a1 0 x2_im_a1 6.01036124e-12
Cx3_a1 x3_a1 0 1
Gx3_a1 0 x3_a1 p1 0 0.07071067812
Fx3_a1 0 x3_a1 V1 3.535533906
Rp3_a1 0 x3_a1 1.949590861e-11
Cx4_a1 x4_a1 0 1
Gx4_a1 0 x4_a1 p1 0 0.07071067812
Fx4_a1 0 x4_a1 V1 3.535533906
Rp4_a1 0 x4_a1 5.128446443e-11
Cx5_a1 x5_a1 0 1
Gx5_a1 0 x5_a1 p1 0 0.07071067812
Fx5_a1 0 x5_a1 V1 3.535533906
Rp5_a1 0 x5_a1 1.55727798e-10
Cx6_re_a1 x6_re_a1 0 1
Gx6_re_a1 0 x6_re_a1 p1 0 0.1414213562
Fx6_re_a1 0 x6_re_a1 V1 7.071067812
Rp6_re_re_a1 0 x6_re_a1 1.542793729e-09
Gp6_re_im_a1 0 x6_re_a1 x6_im_a1 0 4931816974
Cx6_im_a1 x6_im_a1 0 1
Gp6_im_re_a1 0 x6_im_a1 x6_re_a1 0 -4931816974
Rp6_im_im_a1 0 x6_im_a1 1.542793729e-09
Cx7_re_a1 x7_re_a1 0 1
Gx7_re_a1 0 x7_re_a1 p1 0 0.1414213562
Fx7_re_a1 0 x7_re_a1 V1 7.071067812
Rp7_re_re_a1 0 x7_re_a1 1.141260835e-09
Gp7_re_im_a1 0 x7_re_a1 x7_im_a1 0 3650452868
Cx7_im_a1 x7_im_a1 0 1
Gp7_im_re_a1 0 x7_im_a1 x7_re_a1 0 -3650452868
Rp7_im_im_a1 0 x7_im_a1 1.141260835e-09
Cx8_re_a1 x8_re_a1 0 1
Gx8_re_a1 0 x8_re_a1 p1 0 0.1414213562
Fx8_re_a1 0 x8_re_a1 V1 7.071067812
Rp8_re_re_a1 0 x8_re_a1 7.754319625e-10
Gp8_re_im_a1 0 x8_re_a1 x8_im_a1 0 1425267915
Cx8_im_a1 x8_im_a1 0 1
Gp8_im_re_a1 0 x8_im_a1 x8_re_a1 0 -1425267915
Rp8_im_im_a1 0 x8_im_a1 7.754319625e-10
Cx9_a1 x9_a1 0 1
Gx9_a1 0 x9_a1 p1 0 0.07071067812
Fx9_a1 0 x9_a1 V1 3.535533906
Rp9_a1 0 x9_a1 4.888352642e-10
Cx10_a1 x10_a1 0 1
Gx10_a1 0 x10_a1 p1 0 0.07071067812
Fx10_a1 0 x10_a1 V1 3.535533906
Rp10_a1 0 x10_a1 2.154034765e-09
Cx11_a1 x11_a1 0 1
Gx11_a1 0 x11_a1 p1 0 0.07071067812
Fx11_a1 0 x11_a1 V1 3.535533906
Rp11_a1 0 x11_a1 1.430965316e-08
*
* Port network for port 2
V2 p2 s2 0
R2 s2 0 50
Gd2_1 0 s2 p1 0 4.726863617e-07
Fd2_1 0 s2 V1 2.363431808e-05
Gr1_re_2_1 0 s2 x1_re_a1 0 1713197144
Gr1_im_2_1 0 s2 x1_im_a1 0 5995086946
Gr2_re_2_1 0 s2 x2_re_a1 0 2339555275
Gr2_im_2_1 0 s2 x2_im_a1 0 2800560010
Gr3_2_1 0 s2 x3_a1 0 1112145390
Gr4_2_1 0 s2 x4_a1 0 -358323739.8
Gr5_2_1 0 s2 x5_a1 0 38044008.92
Gr6_re_2_1 0 s2 x6_re_a1 0 -411165.8186
Gr6_im_2_1 0 s2 x6_im_a1 0 -214251.8887
Gr7_re_2_1 0 s2 x7_re_a1 0 -1000139.354
Gr7_im_2_1 0 s2 x7_im_a1 0 -338940.349
Gr8_re_2_1 0 s2 x8_re_a1 0 -1149719.823
Gr8_im_2_1 0 s2 x8_im_a1 0 -1962031.889
Gr9_2_1 0 s2 x9_a1 0 -17254446.1
Gr10_2_1 0 s2 x10_a1 0 310464.2924
Gr11_2_1 0 s2 x11_a1 0 -3068.106071
Gd2_2 0 s2 p2 0 -2.674894749e-06
Fd2_2 0 s2 V2 -0.0001337447375
Gr1_re_2_2 0 s2 x1_re_a2 0 2283373448
Gr1_im_2_2 0 s2 x1_im_a2 0 8386925665
Gr2_re_2_2 0 s2 x2_re_a2 0 3122604620
Gr2_im_2_2 0 s2 x2_im_a2 0 3663346867
Gr3_2_2 0 s2 x3_a2 0 1345454875
Gr4_2_2 0 s2 x4_a2 0 -418790105.2
Gr5_2_2 0 s2 x5_a2 0 55240984.83
Gr6_re_2_2 0 s2 x6_re_a2 0 466038.7293
Gr6_im_2_2 0 s2 x6_im_a2 0 -1978104.686
Gr7_re_2_2 0 s2 x7_re_a2 0 -696101.7351
Gr7_im_2_2 0 s2 x7_im_a2 0 3083040.896
Gr8_re_2_2 0 s2 x8_re_a2 0 4745003.132
Gr8_im_2_2 0 s2 x8_im_a2 0 -22365963.47
Gr9_2_2 0 s2 x9_a2 0 -24690978.4
Gr10_2_2 0 s2 x10_a2 0 -4608723.575
Gr11_2_2 0 s2 x11_a2 0 -296309.3699
Gd2_3 0 s2 p3 0 -7.385552132e-07
Fd2_3 0 s2 V3 -3.692776066e-05
Gr1_re_2_3 0 s2 x1_re_a3 0 764736587.1
Gr1_im_2_3 0 s2 x1_im_a3 0 -2118379610
Gr2_re_2_3 0 s2 x2_re_a3 0 -1597500100
Gr2_im_2_3 0 s2 x2_im_a3 0 -397476174.2
Gr3_2_3 0 s2 x3_a3 0 837182347.3
Gr4_2_3 0 s2 x4_a3 0 -258359765.6
Gr5_2_3 0 s2 x5_a3 0 69644740.6
Gr6_re_2_3 0 s2 x6_re_a3 0 -526576.8419
Gr6_im_2_3 0 s2 x6_im_a3 0 -466146.3671
Gr7_re_2_3 0 s2 x7_re_a3 0 -1422430.574
Gr7_im_2_3 0 s2 x7_im_a3 0 -333860.9729
Gr8_re_2_3 0 s2 x8_re_a3 0 -1124590.766
Gr8_im_2_3 0 s2 x8_im_a3 0 -4122594.762
Gr9_2_3 0 s2 x9_a3 0 -24220664.74
Gr10_2_3 0 s2 x10_a3 0 321748.6026
Gr11_2_3 0 s2 x11_a3 0 -10903.23228
Gd2_4 0 s2 p4 0 3.999959697e-06
Fd2_4 0 s2 V4 0.0001999979849
Gr1_re_2_4 0 s2 x1_re_a4 0 -1.803414418e+10
Gr1_im_2_4 0 s2 x1_im_a4 0 1.014933403e+10
Gr2_re_2_4 0 s2 x2_re_a4 0 1.017271691e+10
Gr2_im_2_4 0 s2 x2_im_a4 0 6.013089295e+10
Gr3_2_4 0 s2 x3_a4 0 1.766357009e+10
Gr4_2_4 0 s2 x4_a4 0 2517431730
Gr5_2_4 0 s2 x5_a4 0 265134457.9
Gr6_re_2_4 0 s2 x6_re_a4 0 162002.021
Gr6_im_2_4 0 s2 x6_im_a4 0 270580.393
Gr7_re_2_4 0 s2 x7_re_a4 0 360416.2215
Gr7_im_2_4 0 s2 x7_im_a4 0 36279.72581
Gr8_re_2_4 0 s2 x8_re_a4 0 331734.4427
Gr8_im_2_4 0 s2 x8_im_a4 0 1779859.358
Gr9_2_4 0 s2 x9_a4 0 47562445.36
Gr10_2_4 0 s2 x10_a4 0 4660666.767
Gr11_2_4 0 s2 x11_a4 0 304162.7507
*
* State networks driven by port 2
Cx1_re_a2 x1_re_a2 0 1
Gx1_re_a2 0 x1_re_a2 p2 0 0.1414213562
Fx1_re_a2 0 x1_re_a2 V2 7.071067812
Rp1_re_re_a2 0 x1_re_a2 2.885245222e-12
Gp1_re_im_a2 0 x1_re_a2 x1_im_a2 0 3.138600003e+11
Cx1_im_a2 x1_im_a2 0 1
Gp1_im_re_a2 0 x1_im_a2 x1_re_a2 0 -3.138600003e+11
Rp1_im_im_a2 0 x1_im_a2 2.885245222e-12
Cx2_re_a2 x2_re_a2 0 1
Gx2_re_a2 0 x2_re_a2 p2 0 0.1414213562
Fx2_re_a2 0 x2_re_a2 V2 7.071067812
Rp2_re_re_a2 0 x2_re_a2 6.01036124e-12
Gp2_re_im_a2 0 x2_re_a2 x2_im_a2 0 8.08005024e+10
Cx2_im_a2 x2_im_a2 0 1
Gp2_im_re_a2 0 x2_im_a2 x2_re_a2 0 -8.08005024e+10
Rp2_im_im_a2 0 x2_im_a2 6.01036124e-12
Cx3_a2 x3_a2 0 1
Gx3_a2 0 x3_a2 p2 0 0.07071067812
Fx3_a2 0 x3_a2 V2 3.535533906
Rp3_a2 0 x3_a2 1.949590861e-11
Cx4_a2 x4_a2 0 1
Gx4_a2 0 x4_a2 p2 0 0.07071067812
Fx4_a2 0 x4_a2 V2 3.535533906
Rp4_a2 0 x4_a2 5.128446443e-11
Cx5_a2 x5_a2 0 1
Gx5_a2 0 x5_a2 p2 0 0.07071067812
Fx5_a2 0 x5_a2 V2 3.535533906
Rp5_a2 0 x5_a2 1.55727798e-10
Cx6_re_a2 x6_re_a2 0 1
Gx6_re_a2 0 x6_re_a2 p2 0 0.1414213562
Fx6_re_a2 0 x6_re_a2 V2 7.071067812
Rp6_re_re_a2 0 x6_re_a2 1.542793729e-09
Gp6_re_im_a2 0 x6_re_a2 x6_im_a2 0 4931816974
Cx6_im_a2 x6_im_a2 0 1
Gp6_im_re_a2 0 x6_im_a2 x6_re_a2 0 -4931816974
Rp6_im_im_a2 0 x6_im_a2 1.542793729e-09
Cx7_re_a2 x7_re_a2 0 1
Gx7_re_a2 0 x7_re_a2 p2 0 0.1414213562
Fx7_re_a2 0 x7_re_a2 V2 7.071067812
Rp7_re_re_a2 0 x7_re_a2 1.141260835e-09
Gp7_re_im_a2 0 x7_re_a2 x7_im_a2 0 3650452868
Cx7_im_a2 x7_im_a2 0 1
Gp7_im_re_a2 0 x7_im_a2 x7_re_a2 0 -3650452868
Rp7_im_im_a2 0 x7_im_a2 1.141260835e-09
Cx8_re_a2 x8_re_a2 0 1
Gx8_re_a2 0 x8_re_a2 p2 0 0.1414213562
Fx8_re_a2 0 x8_re_a2 V2 7.071067812
Rp8_re_re_a2 0 x8_re_a2 7.754319625e-10
Gp8_re_im_a2 0 x8_re_a2 x8_im_a2 0 1425267915
Cx8_im_a2 x8_im_a2 0 1
Gp8_im_re_a2 0 x8_im_a2 x8_re_a2 0 -1425267915
Rp8_im_im_a2 0 x8_im_a2 7.754319625e-10
Cx9_a2 x9_a2 0 1
Gx9_a2 0 x9_a2 p2 0 0.07071067812
Fx9_a2 0 x9_a2 V2 3.535533906
Rp9_a2 0 x9_a2 4.888352642e-10
Cx10_a2 x10_a2 0 1
Gx10_a2 0 x10_a2 p2 0 0.07071067812
Fx10_a2 0 x10_a2 V2 3.535533906
Rp10_a2 0 x10_a2 2.154034765e-09
Cx11_a2 x11_a2 0 1
Gx11_a2 0 x11_a2 p2 0 0.07071067812
Fx11_a2 0 x11_a2 V2 3.535533906
Rp11_a2 0 x11_a2 1.430965316e-08
*
* Port network for port 3
V3 p3 s3 0
R3 s3 0 50
Gd3_1 0 s3 p1 0 3.999959697e-06
Fd3_1 0 s3 V1 0.0001999979849
Gr1_re_3_1 0 s3 x1_re_a1 0 -1.803414418e+10
Gr1_im_3_1 0 s3 x1_im_a1 0 1.014933403e+10
Gr2_re_3_1 0 s3 x2_re_a1 0 1.017271691e+10
Gr2_im_3_1 0 s3 x2_im_a1 0 6.013089295e+10
Gr3_3_1 0 s3 x3_a1 0 1.766357009e+10
Gr4_3_1 0 s3 x4_a1 0 2517431730
Gr5_3_1 0 s3 x5_a1 0 265134457.9
Gr6_re_3_1 0 s3 x6_re_a1 0 162002.021
Gr6_im_3_1 0 s3 x6_im_a1 0 270580.393
Gr7_re_3_1 0 s3 x7_re_a1 0 360416.2215
Gr7_im_3_1 0 s3 x7_im_a1 0 36279.72581
Gr8_re_3_1 0 s3 x8_re_a1 0 331734.4427
Gr8_im_3_1 0 s3 x8_im_a1 0 1779859.358
Gr9_3_1 0 s3 x9_a1 0 47562445.36
Gr10_3_1 0 s3 x10_a1 0 4660666.767
Gr11_3_1 0 s3 x11_a1 0 304162.7507
Gd3_2 0 s3 p2 0 -7.385552132e-07
Fd3_2 0 s3 V2 -3.692776066e-05
Gr1_re_3_2 0 s3 x1_re_a2 0 764736587.1
Gr1_im_3_2 0 s3 x1_im_a2 0 -2118379610
Gr2_re_3_2 0 s3 x2_re_a2 0 -1597500100
Gr2_im_3_2 0 s3 x2_im_a2 0 -397476174.2
Gr3_3_2 0 s3 x3_a2 0 837182347.3
Gr4_3_2 0 s3 x4_a2 0 -258359765.6
Gr5_3_2 0 s3 x5_a2 0 69644740.6
Gr6_re_3_2 0 s3 x6_re_a2 0 -526576.8419
Gr6_im_3_2 0 s3 x6_im_a2 0 -466146.3671
Gr7_re_3_2 0 s3 x7_re_a2 0 -1422430.574
Gr7_im_3_2 0 s3 x7_im_a2 0 -333860.9729
Gr8_re_3_2 0 s3 x8_re_a2 0 -1124590.766
Gr8_im_3_2 0 s3 x8_im_a2 0 -4122594.762
Gr9_3_2 0 s3 x9_a2 0 -24220664.74
Gr10_3_2 0 s3 x10_a2 0 321748.6026
Gr11_3_2 0 s3 x11_a2 0 -10903.23228
Gd3_3 0 s3 p3 0 5.13856093e-05
Fd3_3 0 s3 V3 0.002569280465
Gr1_re_3_3 0 s3 x1_re_a3 0 2078265153
Gr1_im_3_3 0 s3 x1_im_a3 0 7752002882
Gr2_re_3_3 0 s3 x2_re_a3 0 3028005500
Gr2_im_3_3 0 s3 x2_im_a3 0 3465282143
Gr3_3_3 0 s3 x3_a3 0 1303599031
Gr4_3_3 0 s3 x4_a3 0 -408986906.5
Gr5_3_3 0 s3 x5_a3 0 73962150.42
Gr6_re_3_3 0 s3 x6_re_a3 0 -495478.4582
Gr6_im_3_3 0 s3 x6_im_a3 0 -184168.939
Gr7_re_3_3 0 s3 x7_re_a3 0 -1133778.87
Gr7_im_3_3 0 s3 x7_im_a3 0 189033.5872
Gr8_re_3_3 0 s3 x8_re_a3 0 -2056785.654
Gr8_im_3_3 0 s3 x8_im_a3 0 -2707049.122
Gr9_3_3 0 s3 x9_a3 0 -16696814.57
Gr10_3_3 0 s3 x10_a3 0 -1201341.745
Gr11_3_3 0 s3 x11_a3 0 -56242.63252
Gd3_4 0 s3 p4 0 -2.813002427e-06
Fd3_4 0 s3 V4 -0.0001406501214
Gr1_re_3_4 0 s3 x1_re_a4 0 1652460675
Gr1_im_3_4 0 s3 x1_im_a4 0 5814905128
Gr2_re_3_4 0 s3 x2_re_a4 0 2274674421
Gr2_im_3_4 0 s3 x2_im_a4 0 2758842118
Gr3_3_4 0 s3 x3_a4 0 1113459685
Gr4_3_4 0 s3 x4_a4 0 -359012074
Gr5_3_4 0 s3 x5_a4 0 37992953.75
Gr6_re_3_4 0 s3 x6_re_a4 0 -363366.0696
Gr6_im_3_4 0 s3 x6_im_a4 0 -348744.7697
Gr7_re_3_4 0 s3 x7_re_a4 0 -962372.446
Gr7_im_3_4 0 s3 x7_im_a4 0 -175826.2811
Gr8_re_3_4 0 s3 x8_re_a4 0 -701272.5444
Gr8_im_3_4 0 s3 x8_im_a4 0 -3229976.117
Gr9_3_4 0 s3 x9_a4 0 -18105755.38
Gr10_3_4 0 s3 x10_a4 0 90279.30853
Gr11_3_4 0 s3 x11_a4 0 -17317.6198
*
* State networks driven by port 3
Cx1_re_a3 x1_re_a3 0 1
Gx1_re_a3 0 x1_re_a3 p3 0 0.1414213562
Fx1_re_a3 0 x1_re_a3 V3 7.071067812
Rp1_re_re_a3 0 x1_re_a3 2.885245222e-12
Gp1_re_im_a3 0 x1_re_a3 x1_im_a3 0 3.138600003e+11
Cx1_im_a3 x1_im_a3 0 1
Gp1_im_re_a3 0 x1_im_a3 x1_re_a3 0 -3.138600003e+11
Rp1_im_im_a3 0 x1_im_a3 2.885245222e-12
Cx2_re_a3 x2_re_a3 0 1
Gx2_re_a3 0 x2_re_a3 p3 0 0.1414213562
Fx2_re_a3 0 x2_re_a3 V3 7.071067812
Rp2_re_re_a3 0 x2_re_a3 6.01036124e-12
Gp2_re_im_a3 0 x2_re_a3 x2_im_a3 0 8.08005024e+10
Cx2_im_a3 x2_im_a3 0 1
Gp2_im_re_a3 0 x2_im_a3 x2_re_a3 0 -8.08005024e+10
Rp2_im_im_a3 0 x2_im_a3 6.01036124e-12
Cx3_a3 x3_a3 0 1
Gx3_a3 0 x3_a3 p3 0 0.07071067812
Fx3_a3 0 x3_a3 V3 3.535533906
Rp3_a3 0 x3_a3 1.949590861e-11
Cx4_a3 x4_a3 0 1
Gx4_a3 0 x4_a3 p3 0 0.07071067812
Fx4_a3 0 x4_a3 V3 3.535533906
Rp4_a3 0 x4_a3 5.128446443e-11
Cx5_a3 x5_a3 0 1
Gx5_a3 0 x5_a3 p3 0 0.07071067812
Fx5_a3 0 x5_a3 V3 3.535533906
Rp5_a3 0 x5_a3 1.55727798e-10
Cx6_re_a3 x6_re_a3 0 1
Gx6_re_a3 0 x6_re_a3 p3 0 0.1414213562
Fx6_re_a3 0 x6_re_a3 V3 7.071067812
Rp6_re_re_a3 0 x6_re_a3 1.542793729e-09
Gp6_re_im_a3 0 x6_re_a3 x6_im_a3 0 4931816974
Cx6_im_a3 x6_im_a3 0 1
Gp6_im_re_a3 0 x6_im_a3 x6_re_a3 0 -4931816974
Rp6_im_im_a3 0 x6_im_a3 1.542793729e-09
Cx7_re_a3 x7_re_a3 0 1
Gx7_re_a3 0 x7_re_a3 p3 0 0.1414213562
Fx7_re_a3 0 x7_re_a3 V3 7.071067812
Rp7_re_re_a3 0 x7_re_a3 1.141260835e-09
Gp7_re_im_a3 0 x7_re_a3 x7_im_a3 0 3650452868
Cx7_im_a3 x7_im_a3 0 1
Gp7_im_re_a3 0 x7_im_a3 x7_re_a3 0 -3650452868
Rp7_im_im_a3 0 x7_im_a3 1.141260835e-09
Cx8_re_a3 x8_re_a3 0 1
Gx8_re_a3 0 x8_re_a3 p3 0 0.1414213562
Fx8_re_a3 0 x8_re_a3 V3 7.071067812
Rp8_re_re_a3 0 x8_re_a3 7.754319625e-10
Gp8_re_im_a3 0 x8_re_a3 x8_im_a3 0 1425267915
Cx8_im_a3 x8_im_a3 0 1
Gp8_im_re_a3 0 x8_im_a3 x8_re_a3 0 -1425267915
Rp8_im_im_a3 0 x8_im_a3 7.754319625e-10
Cx9_a3 x9_a3 0 1
Gx9_a3 0 x9_a3 p3 0 0.07071067812
Fx9_a3 0 x9_a3 V3 3.535533906
Rp9_a3 0 x9_a3 4.888352642e-10
Cx10_a3 x10_a3 0 1
Gx10_a3 0 x10_a3 p3 0 0.07071067812
Fx10_a3 0 x10_a3 V3 3.535533906
Rp10_a3 0 x10_a3 2.154034765e-09
Cx11_a3 x11_a3 0 1
Gx11_a3 0 x11_a3 p3 0 0.07071067812
Fx11_a3 0 x11_a3 V3 3.535533906
Rp11_a3 0 x11_a3 1.430965316e-08
*
* Port network for port 4
V4 p4 s4 0
R4 s4 0 50
Gd4_1 0 s4 p1 0 -7.385552132e-07
Fd4_1 0 s4 V1 -3.692776066e-05
Gr1_re_4_1 0 s4 x1_re_a1 0 764736587.1
Gr1_im_4_1 0 s4 x1_im_a1 0 -2118379610
Gr2_re_4_1 0 s4 x2_re_a1 0 -1597500100
Gr2_im_4_1 0 s4 x2_im_a1 0 -397476174.2
Gr3_4_1 0 s4 x3_a1 0 837182347.3
Gr4_4_1 0 s4 x4_a1 0 -258359765.6
Gr5_4_1 0 s4 x5_a1 0 69644740.6
Gr6_re_4_1 0 s4 x6_re_a1 0 -526576.8419
Gr6_im_4_1 0 s4 x6_im_a1 0 -466146.3671
Gr7_re_4_1 0 s4 x7_re_a1 0 -1422430.574
Gr7_im_4_1 0 s4 x7_im_a1 0 -333860.9729
Gr8_re_4_1 0 s4 x8_re_a1 0 -1124590.766
Gr8_im_4_1 0 s4 x8_im_a1 0 -4122594.762
Gr9_4_1 0 s4 x9_a1 0 -24220664.74
Gr10_4_1 0 s4 x10_a1 0 321748.6026
Gr11_4_1 0 s4 x11_a1 0 -10903.23228
Gd4_2 0 s4 p2 0 3.999959697e-06
Fd4_2 0 s4 V2 0.0001999979849
Gr1_re_4_2 0 s4 x1_re_a2 0 -1.803414418e+10
Gr1_im_4_2 0 s4 x1_im_a2 0 1.014933403e+10
Gr2_re_4_2 0 s4 x2_re_a2 0 1.017271691e+10
Gr2_im_4_2 0 s4 x2_im_a2 0 6.013089295e+10
Gr3_4_2 0 s4 x3_a2 0 1.766357009e+10
Gr4_4_2 0 s4 x4_a2 0 2517431730
Gr5_4_2 0 s4 x5_a2 0 265134457.9
Gr6_re_4_2 0 s4 x6_re_a2 0 162002.021
Gr6_im_4_2 0 s4 x6_im_a2 0 270580.393
Gr7_re_4_2 0 s4 x7_re_a2 0 360416.2215
Gr7_im_4_2 0 s4 x7_im_a2 0 36279.72581
Gr8_re_4_2 0 s4 x8_re_a2 0 331734.4427
Gr8_im_4_2 0 s4 x8_im_a2 0 1779859.358
Gr9_4_2 0 s4 x9_a2 0 47562445.36
Gr10_4_2 0 s4 x10_a2 0 4660666.767
Gr11_4_2 0 s4 x11_a2 0 304162.7507
Gd4_3 0 s4 p3 0 -2.813002427e-06
Fd4_3 0 s4 V3 -0.0001406501214
Gr1_re_4_3 0 s4 x1_re_a3 0 1652460675
Gr1_im_4_3 0 s4 x1_im_a3 0 5814905128
Gr2_re_4_3 0 s4 x2_re_a3 0 2274674421
Gr2_im_4_3 0 s4 x2_im_a3 0 2758842118
Gr3_4_3 0 s4 x3_a3 0 1113459685
Gr4_4_3 0 s4 x4_a3 0 -359012074
Gr5_4_3 0 s4 x5_a3 0 37992953.75
Gr6_re_4_3 0 s4 x6_re_a3 0 -363366.0696
Gr6_im_4_3 0 s4 x6_im_a3 0 -348744.7697
Gr7_re_4_3 0 s4 x7_re_a3 0 -962372.446
Gr7_im_4_3 0 s4 x7_im_a3 0 -175826.2811
Gr8_re_4_3 0 s4 x8_re_a3 0 -701272.5444
Gr8_im_4_3 0 s4 x8_im_a3 0 -3229976.117
Gr9_4_3 0 s4 x9_a3 0 -18105755.38
Gr10_4_3 0 s4 x10_a3 0 90279.30853
Gr11_4_3 0 s4 x11_a3 0 -17317.6198
Gd4_4 0 s4 p4 0 5.13856093e-05
Fd4_4 0 s4 V4 0.002569280465
Gr1_re_4_4 0 s4 x1_re_a4 0 2078265153
Gr1_im_4_4 0 s4 x1_im_a4 0 7752002882
Gr2_re_4_4 0 s4 x2_re_a4 0 3028005500
Gr2_im_4_4 0 s4 x2_im_a4 0 3465282143
Gr3_4_4 0 s4 x3_a4 0 1303599031
Gr4_4_4 0 s4 x4_a4 0 -408986906.5
Gr5_4_4 0 s4 x5_a4 0 73962150.42
Gr6_re_4_4 0 s4 x6_re_a4 0 -495478.4582
Gr6_im_4_4 0 s4 x6_im_a4 0 -184168.939
Gr7_re_4_4 0 s4 x7_re_a4 0 -1133778.87
Gr7_im_4_4 0 s4 x7_im_a4 0 189033.5872
Gr8_re_4_4 0 s4 x8_re_a4 0 -2056785.654
Gr8_im_4_4 0 s4 x8_im_a4 0 -2707049.122
Gr9_4_4 0 s4 x9_a4 0 -16696814.57
Gr10_4_4 0 s4 x10_a4 0 -1201341.745
Gr11_4_4 0 s4 x11_a4 0 -56242.63252
*
* State networks driven by port 4
Cx1_re_a4 x1_re_a4 0 1
Gx1_re_a4 0 x1_re_a4 p4 0 0.1414213562
Fx1_re_a4 0 x1_re_a4 V4 7.071067812
Rp1_re_re_a4 0 x1_re_a4 2.885245222e-12
Gp1_re_im_a4 0 x1_re_a4 x1_im_a4 0 3.138600003e+11
Cx1_im_a4 x1_im_a4 0 1
Gp1_im_re_a4 0 x1_im_a4 x1_re_a4 0 -3.138600003e+11
Rp1_im_im_a4 0 x1_im_a4 2.885245222e-12
Cx2_re_a4 x2_re_a4 0 1
Gx2_re_a4 0 x2_re_a4 p4 0 0.1414213562
Fx2_re_a4 0 x2_re_a4 V4 7.071067812
Rp2_re_re_a4 0 x2_re_a4 6.01036124e-12
Gp2_re_im_a4 0 x2_re_a4 x2_im_a4 0 8.08005024e+10
Cx2_im_a4 x2_im_a4 0 1
Gp2_im_re_a4 0 x2_im_a4 x2_re_a4 0 -8.08005024e+10
Rp2_im_im_a4 0 x2_im_a4 6.01036124e-12
Cx3_a4 x3_a4 0 1
Gx3_a4 0 x3_a4 p4 0 0.07071067812
Fx3_a4 0 x3_a4 V4 3.535533906
Rp3_a4 0 x3_a4 1.949590861e-11
Cx4_a4 x4_a4 0 1
Gx4_a4 0 x4_a4 p4 0 0.07071067812
Fx4_a4 0 x4_a4 V4 3.535533906
Rp4_a4 0 x4_a4 5.128446443e-11
Cx5_a4 x5_a4 0 1
Gx5_a4 0 x5_a4 p4 0 0.07071067812
Fx5_a4 0 x5_a4 V4 3.535533906
Rp5_a4 0 x5_a4 1.55727798e-10
Cx6_re_a4 x6_re_a4 0 1
Gx6_re_a4 0 x6_re_a4 p4 0 0.1414213562
Fx6_re_a4 0 x6_re_a4 V4 7.071067812
Rp6_re_re_a4 0 x6_re_a4 1.542793729e-09
Gp6_re_im_a4 0 x6_re_a4 x6_im_a4 0 4931816974
Cx6_im_a4 x6_im_a4 0 1
Gp6_im_re_a4 0 x6_im_a4 x6_re_a4 0 -4931816974
Rp6_im_im_a4 0 x6_im_a4 1.542793729e-09
Cx7_re_a4 x7_re_a4 0 1
Gx7_re_a4 0 x7_re_a4 p4 0 0.1414213562
Fx7_re_a4 0 x7_re_a4 V4 7.071067812
Rp7_re_re_a4 0 x7_re_a4 1.141260835e-09
Gp7_re_im_a4 0 x7_re_a4 x7_im_a4 0 3650452868
Cx7_im_a4 x7_im_a4 0 1
Gp7_im_re_a4 0 x7_im_a4 x7_re_a4 0 -3650452868
Rp7_im_im_a4 0 x7_im_a4 1.141260835e-09
Cx8_re_a4 x8_re_a4 0 1
Gx8_re_a4 0 x8_re_a4 p4 0 0.1414213562
Fx8_re_a4 0 x8_re_a4 V4 7.071067812
Rp8_re_re_a4 0 x8_re_a4 7.754319625e-10
Gp8_re_im_a4 0 x8_re_a4 x8_im_a4 0 1425267915
Cx8_im_a4 x8_im_a4 0 1
Gp8_im_re_a4 0 x8_im_a4 x8_re_a4 0 -1425267915
Rp8_im_im_a4 0 x8_im_a4 7.754319625e-10
Cx9_a4 x9_a4 0 1
Gx9_a4 0 x9_a4 p4 0 0.07071067812
Fx9_a4 0 x9_a4 V4 3.535533906
Rp9_a4 0 x9_a4 4.888352642e-10
Cx10_a4 x10_a4 0 1
Gx10_a4 0 x10_a4 p4 0 0.07071067812
Fx10_a4 0 x10_a4 V4 3.535533906
Rp10_a4 0 x10_a4 2.154034765e-09
Cx11_a4 x11_a4 0 1
Gx11_a4 0 x11_a4 p4 0 0.07071067812
Fx11_a4 0 x11_a4 V4 3.535533906
Rp11_a4 0 x11_a4 1.430965316e-08
.ENDS channel_loss
