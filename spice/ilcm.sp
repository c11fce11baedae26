* ----------------------------------------------------------------------
* ilcm.sp  top level of the injection-locked clock multiplier
* ----------------------------------------------------------------------

.subckt ilcm vdd vss ref bias_en band4 band3 band2 band1 band0 nsel1 nsel0
+ inj_en cp_en cp_hi preset clk_out fbt pwin win_hi win_lo

xbias   vdd vss bias_en vbn vbp vbcp vbcmp vbring                     bias
xinj    vdd vss ref inj_en s1p s1n                                    injgen
xrep    vdd vss ref refr                                              replica
xring   vdd vss vbring vcp vcn band4 band3 band2 band1 band0 s1p s1n
+       outp outn                                                     ring
xdiv    vdd vss s1p s1n nsel1 nsel0 fb fbt                            divider
xpfd    vdd vss refr fb vbn vbp vbcp cp_en cp_hi vcp vcn pwin          pfdcp
xfilter vss vcp vcn preset                                            filter
xwindow vdd vss vcp vbcmp win_hi win_lo                               window
xout    vdd vss outp outn clk_out                                     outbuf
.ends ilcm
