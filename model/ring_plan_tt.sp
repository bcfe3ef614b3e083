* Ring model from the plan at tt
* written by model/loop_model.py --plan from the architecture plan's tt figures
.model ring_fit ring(
+ g_base=0.00289096
+ g_row1=0.000152312
+ g_row2=0.00017233
+ g_row3=0.000195907
+ g_row4=0.000223916
+ g_row5=0.000257514
+ g_row6=0.000298266
+ g_row7=0.000348324
+ g_row8=0.000410715
+ g_row9=0.000489814
+ g_row10=0.000592119
+ g_row11=0.000727639
+ g_row12=0.00091243
+ g_row13=0.00117359
+ g_row14=0.00155983
+ g_row15=0.00216609
+ g_fine0=1.80912e-07
+ g_fine1=2.04787e-07
+ g_fine2=2.32932e-07
+ g_fine3=2.664e-07
+ g_fine4=3.06594e-07
+ g_fine5=3.55408e-07
+ g_fine6=4.15459e-07
+ g_fine7=4.90438e-07
+ g_fine8=5.85692e-07
+ g_fine9=7.09199e-07
+ g_fine10=8.73297e-07
+ g_fine11=1.09789e-06
+ g_fine12=1.41682e-06
+ g_fine13=1.89146e-06
+ g_fine14=2.64286e-06
+ g_fine15=3.93844e-06
+ i_ring0=0.00304348
+ r_ring=230
+ c_vddi=3.5e-11
+ v0=0.7
+ f0=4.24e+08
+ kvdd=1.06e+09
+ kvdd2=0
+ kvdd3=0
+ i_unit=5e-05
+ )
