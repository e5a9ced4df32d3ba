model delay line against its ring curve, bands 1 and 6
.include $ROOT/model/phemul.spice

* Eight lines run side by side: bands 1 and 6 at four control voltages. Neither
* code reads the same backwards, so a swap of band2 and band0 shows.
Vdd vdd 0 1.8
Vlow low 0 0
Vhigh high 0 1.8
V060 v060 0 0.6
V090 v090 0 0.9
V100 v100 0 1.0
V120 v120 0 1.2

* BAND 1
Ia vdd idl_a 20u
Ib vdd idl_b 20u
Ic vdd idl_c 20u
Id vdd idl_d 20u
xa low low high v060 idl_a low low low high mux_a d1_a d2_a fb_a vdd 0 phemul_delay_line
xb low low high v100 idl_b low low low high mux_b d1_b d2_b fb_b vdd 0 phemul_delay_line
xc low low high v120 idl_c low low low high mux_c d1_c d2_c fb_c vdd 0 phemul_delay_line
xd low low high v090 idl_d low low low high mux_d d1_d d2_d fb_d vdd 0 phemul_delay_line

* BAND 6
Ie vdd idl_e 20u
If vdd idl_f 20u
Ig vdd idl_g 20u
Ih vdd idl_h 20u
xe low low high v060 idl_e low high high low mux_e d1_e d2_e fb_e vdd 0 phemul_delay_line
xf low low high v100 idl_f low high high low mux_f d1_f d2_f fb_f vdd 0 phemul_delay_line
xg low low high v120 idl_g low high high low mux_g d1_g d2_g fb_g vdd 0 phemul_delay_line
xh low low high v090 idl_h low high high low mux_h d1_h d2_h fb_h vdd 0 phemul_delay_line

* Each ring starts from a defined state in place of its metastable point.
.ic v(mux_a)=0 v(mux_b)=0 v(mux_c)=0 v(mux_d)=0 v(mux_e)=0 v(mux_f)=0 v(mux_g)=0 v(mux_h)=0

.options method=trap
.control
pre_osdi $ROOT/build/osdi/phemul.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 80n 0 10p
wrdata model_ring.txt v(fb_a) v(fb_b) v(fb_c) v(fb_d) v(fb_e) v(fb_f) v(fb_g) v(fb_h)
.endc
.end
