.subckt quosam_front vdd vss tap range_l clk therm0 therm1 therm2 therm3 therm4 therm5 therm6

* BIAS AND DETECTOR
xbias vdd vss vb ntail start quosam_bias
xdet vdd vss tap vb ntail start det_out rep_out quosam_det
xpre vdd vss det_out rep_out ntail pre_p pre_n quosam_preamp
xlad vdd vss range_l ntail rep_out refp0 refp1 refp2 refp3 refp4 refp5 refp6
+ refn0 refn1 refn2 refn3 refn4 refn5 refn6 quosam_ladder

* COMPARATORS
xcmp0 vdd vss clk pre_p pre_n refp0 refn0 therm0 quosam_cmp_code1
xcmp1 vdd vss clk pre_p pre_n refp1 refn1 therm1 quosam_cmp
xcmp2 vdd vss clk pre_p pre_n refp2 refn2 therm2 quosam_cmp
xcmp3 vdd vss clk pre_p pre_n refp3 refn3 therm3 quosam_cmp
xcmp4 vdd vss clk pre_p pre_n refp4 refn4 therm4 quosam_cmp
xcmp5 vdd vss clk pre_p pre_n refp5 refn5 therm5 quosam_cmp
xcmp6 vdd vss clk pre_p pre_n refp6 refn6 therm6 quosam_cmp

* WIRE LOADS
* Estimates from the floorplan on nets that reach an undrawn block. Nets between drawn blocks and the tap carry none.
cw_ntail ntail vss 40f
cw_prep pre_p vss 40f
cw_pren pre_n vss 40f
cw_rp0 refp0 vss 10f
cw_rp1 refp1 vss 10f
cw_rp2 refp2 vss 10f
cw_rp3 refp3 vss 10f
cw_rp4 refp4 vss 10f
cw_rp5 refp5 vss 10f
cw_rp6 refp6 vss 10f
cw_rn0 refn0 vss 10f
cw_rn1 refn1 vss 10f
cw_rn2 refn2 vss 10f
cw_rn3 refn3 vss 10f
cw_rn4 refn4 vss 10f
cw_rn5 refn5 vss 10f
cw_rn6 refn6 vss 10f
cw_clk clk vss 30f

.ends quosam_front
