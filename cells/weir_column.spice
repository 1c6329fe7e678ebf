.subckt weir_column COL VREFP VREFN IREF PD CLK RSTN DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1
+ DOUT0 DRDY VDDA VDDD VSS

xload COL VBN VBNC VSS sf_load

xdac COL VREFP VREFN VCM XT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE PHI1 VDDA VSS cdac

xcomp XT CMP VCM VBC PHI1 PHI2 LCLK VDDA VSS comparator_core

xbias IREF PDA VBN VBNC VBP VBC VCM VDDA VSS bias_gen

xctl CLK RSTN PD CMP PDA SAMPLE PHI1 PHI2 LCLK D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDDD VSS controller

* estimated wire loads, 150 to 250 um of metal 2 at about 0.1 fF/um
cw_xt XT VSS 2f
cw_cmp CMP VSS 10f
cw_vbn VBN VSS 15f
cw_vbnc VBNC VSS 15f
cw_vbp VBP VSS 10f
cw_vbc VBC VSS 10f
cw_vcm VCM VSS 20f
cw_pda PDA VSS 10f
cw_sample SAMPLE VSS 25f
cw_phi1 PHI1 VSS 25f
cw_phi2 PHI2 VSS 10f
cw_lclk LCLK VSS 10f
cw_d9 D9 VSS 20f
cw_d8 D8 VSS 20f
cw_d7 D7 VSS 20f
cw_d6 D6 VSS 20f
cw_d5 D5 VSS 20f
cw_d4 D4 VSS 20f
cw_d3 D3 VSS 20f
cw_d2 D2 VSS 20f
cw_d1 D1 VSS 20f
cw_d0 D0 VSS 20f
.ends weir_column
