* wesel analog top above the xschem leaves

* wire loads are 0.1 fF per um of estimated Metal2 route, lengths from the planned floorplan
* (shifter row above the ladder, buffer and bias right of the ladder, mux at the pad edge)

.subckt wesel_analog_loop dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad vrefh vrefl out fb atest vdda vssa vddd vssd

* code level shifters
xls7 dac7 d7 db7 vdda vddd vssa vssd wesel_ls
xls6 dac6 d6 db6 vdda vddd vssa vssd wesel_ls
xls5 dac5 d5 db5 vdda vddd vssa vssd wesel_ls
xls4 dac4 d4 db4 vdda vddd vssa vssd wesel_ls
xls3 dac3 d3 db3 vdda vddd vssa vssd wesel_ls
xls2 dac2 d2 db2 vdda vddd vssa vssd wesel_ls
xls1 dac1 d1 db1 vdda vddd vssa vssd wesel_ls
xls0 dac0 d0 db0 vdda vddd vssa vssd wesel_ls

* test enable level shifters
xls_pre1 en_pre1 en_pre1_hv en_pre1_hvb vdda vddd vssa vssd wesel_ls
xls_pre2 en_pre2 en_pre2_hv en_pre2_hvb vdda vddd vssa vssd wesel_ls
xls_buf en_buf en_buf_hv en_buf_hvb vdda vddd vssa vssd wesel_ls
xls_lad en_lad en_lad_hv en_lad_hvb vdda vddd vssa vssd wesel_ls

* code 0 flag for the buffer's lift, decoded from the same bits and shifted like them
xzero_high zero_high dac7 dac6 dac5 dac4 vddd vssd sg13g2_nor4_1
xzero_low zero_low dac3 dac2 dac1 dac0 vddd vssd sg13g2_nor4_1
xzero code_zero zero_high zero_low vddd vssd sg13g2_and2_1
xls_lift code_zero lift lift_b vdda vddd vssa vssd wesel_ls

xladder d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 vrefh vrefl lad vdda vssa wesel_ladder
xbias vb1 vb2 vdda vssa wesel_bias
xbuffer lad fb out vb1 vb2 lift vdda vssa wesel_buffer
xmux out lad atest en_pre1_hv en_pre1_hvb en_pre2_hv en_pre2_hvb en_buf_hv en_buf_hvb en_lad_hv en_lad_hvb vdda vssa wesel_testmux

* switch gate lines, 150 um each
xcw_d7 d7 vssa cparasitic c=15f
xcw_db7 db7 vssa cparasitic c=15f
xcw_d6 d6 vssa cparasitic c=15f
xcw_db6 db6 vssa cparasitic c=15f
xcw_d5 d5 vssa cparasitic c=15f
xcw_db5 db5 vssa cparasitic c=15f
xcw_d4 d4 vssa cparasitic c=15f
xcw_db4 db4 vssa cparasitic c=15f
xcw_d3 d3 vssa cparasitic c=15f
xcw_db3 db3 vssa cparasitic c=15f
xcw_d2 d2 vssa cparasitic c=15f
xcw_db2 db2 vssa cparasitic c=15f
xcw_d1 d1 vssa cparasitic c=15f
xcw_db1 db1 vssa cparasitic c=15f
xcw_d0 d0 vssa cparasitic c=15f
xcw_db0 db0 vssa cparasitic c=15f

* mux enable lines, 250 um each
xcw_en_pre1 en_pre1_hv vssa cparasitic c=25f
xcw_en_pre1b en_pre1_hvb vssa cparasitic c=25f
xcw_en_pre2 en_pre2_hv vssa cparasitic c=25f
xcw_en_pre2b en_pre2_hvb vssa cparasitic c=25f
xcw_en_buf en_buf_hv vssa cparasitic c=25f
xcw_en_bufb en_buf_hvb vssa cparasitic c=25f
xcw_en_lad en_lad_hv vssa cparasitic c=25f
xcw_en_ladb en_lad_hvb vssa cparasitic c=25f

* lift line from the shifter row to the buffer, 200 um
xcw_lift lift vssa cparasitic c=20f

* analog nets
xcw_lad lad vssa cparasitic c=20f
* vb1 and vb2 are wired inside the drawn core
xcw_out out vssa cparasitic c=30f
xcw_atest atest vssa cparasitic c=20f
.ends

.subckt wesel_analog dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad vrefh vrefl out atest vdda vssa vddd vssd
xloop dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad vrefh vrefl out out atest vdda vssa vddd vssd wesel_analog_loop
.ends
