* wesel10 analog top above the xschem leaves

* wire loads as in wesel_analog.spice, 0.1 fF per um of estimated Metal2 route, with the shifter row
* twice as long above the wider ladder

.subckt wesel10_analog_loop dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad vrefh vrefl out fb atest vdda vssa vddd vssd

* thermometer level shifters, dac13 to dac7 for the legs at positions 6 to 0
xlst6 dac13 t6 tb6 vdda vddd vssa vssd wesel_ls
xlst5 dac12 t5 tb5 vdda vddd vssa vssd wesel_ls
xlst4 dac11 t4 tb4 vdda vddd vssa vssd wesel_ls
xlst3 dac10 t3 tb3 vdda vddd vssa vssd wesel_ls
xlst2 dac9 t2 tb2 vdda vddd vssa vssd wesel_ls
xlst1 dac8 t1 tb1 vdda vddd vssa vssd wesel_ls
xlst0 dac7 t0 tb0 vdda vddd vssa vssd wesel_ls

* bit level shifters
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

* code 0 flag for the buffer's lift. Line t3 is the first leg on, so code 0 has it and every bit low
xzero_high zero_high dac10 dac6 dac5 dac4 vddd vssd sg13g2_nor4_1
xzero_low zero_low dac3 dac2 dac1 dac0 vddd vssd sg13g2_nor4_1
xzero code_zero zero_high zero_low vddd vssd sg13g2_and2_1
xls_lift code_zero lift lift_b vdda vddd vssa vssd wesel_ls

xladder t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0 vrefh vrefl lad vdda vssa wesel_ladder10
xbias vb1 vb2 vdda vssa wesel_bias
xbuffer lad fb out vb1 vb2 lift vdda vssa wesel_buffer
xmux out lad atest en_pre1_hv en_pre1_hvb en_pre2_hv en_pre2_hvb en_buf_hv en_buf_hvb en_lad_hv en_lad_hvb vdda vssa wesel_testmux10

* switch gate lines, 300 um each
xcw_t6 t6 vssa cparasitic c=30f
xcw_tb6 tb6 vssa cparasitic c=30f
xcw_t5 t5 vssa cparasitic c=30f
xcw_tb5 tb5 vssa cparasitic c=30f
xcw_t4 t4 vssa cparasitic c=30f
xcw_tb4 tb4 vssa cparasitic c=30f
xcw_t3 t3 vssa cparasitic c=30f
xcw_tb3 tb3 vssa cparasitic c=30f
xcw_t2 t2 vssa cparasitic c=30f
xcw_tb2 tb2 vssa cparasitic c=30f
xcw_t1 t1 vssa cparasitic c=30f
xcw_tb1 tb1 vssa cparasitic c=30f
xcw_t0 t0 vssa cparasitic c=30f
xcw_tb0 tb0 vssa cparasitic c=30f
xcw_d6 d6 vssa cparasitic c=30f
xcw_db6 db6 vssa cparasitic c=30f
xcw_d5 d5 vssa cparasitic c=30f
xcw_db5 db5 vssa cparasitic c=30f
xcw_d4 d4 vssa cparasitic c=30f
xcw_db4 db4 vssa cparasitic c=30f
xcw_d3 d3 vssa cparasitic c=30f
xcw_db3 db3 vssa cparasitic c=30f
xcw_d2 d2 vssa cparasitic c=30f
xcw_db2 db2 vssa cparasitic c=30f
xcw_d1 d1 vssa cparasitic c=30f
xcw_db1 db1 vssa cparasitic c=30f
xcw_d0 d0 vssa cparasitic c=30f
xcw_db0 db0 vssa cparasitic c=30f

* mux enable lines, 250 um each
xcw_en_pre1 en_pre1_hv vssa cparasitic c=25f
xcw_en_pre1b en_pre1_hvb vssa cparasitic c=25f
xcw_en_pre2 en_pre2_hv vssa cparasitic c=25f
xcw_en_pre2b en_pre2_hvb vssa cparasitic c=25f
xcw_en_buf en_buf_hv vssa cparasitic c=25f
xcw_en_bufb en_buf_hvb vssa cparasitic c=25f
xcw_en_lad en_lad_hv vssa cparasitic c=25f
xcw_en_ladb en_lad_hvb vssa cparasitic c=25f

* lift line from the shifter row to the buffer, 300 um
xcw_lift lift vssa cparasitic c=30f

* analog nets, lad along the longer ladder
xcw_lad lad vssa cparasitic c=40f
xcw_out out vssa cparasitic c=30f
xcw_atest atest vssa cparasitic c=20f
.ends

.subckt wesel10_analog dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad vrefh vrefl out atest vdda vssa vddd vssd
xloop dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad vrefh vrefl out out atest vdda vssa vddd vssd wesel10_analog_loop
.ends
