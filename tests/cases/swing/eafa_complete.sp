* Swing case: gdi_eafa_1 through all eight vectors
* Written by tests/cases/swing/make_cases.py from python -m epilay.models.swing deck, for this cell alone.

.option method=gear abstol=1e-15 gmin=1e-15

* supply of the loads and the n-wells
vvdd vdd 0 {vdd}

* gdi_eafa_1
vpwr_gdi_eafa_1 vpwr_gdi_eafa_1 0 {vdd}
va_gdi_eafa_1 a_gdi_eafa_1 0 pwl(0 0 50n 0 50.1n 0 100n 0 100.1n 0 150n 0 150.1n 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n {vdd} 300n {vdd} 300.1n {vdd} 350n {vdd} 350.1n {vdd})
vb_gdi_eafa_1 b_gdi_eafa_1 0 pwl(0 0 50n 0 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n {vdd} 200n {vdd} 200.1n 0 250n 0 250.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n {vdd})
vcin_gdi_eafa_1 cin_gdi_eafa_1 0 pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 300n {vdd} 300.1n 0 350n 0 350.1n {vdd})
xgdi_eafa_1 a_gdi_eafa_1 b_gdi_eafa_1 cin_gdi_eafa_1 0 0 vdd vpwr_gdi_eafa_1 sum_gdi_eafa_1 gdi_eafa_1
xload1_sum_gdi_eafa_1 sum_gdi_eafa_1 0 0 vdd vdd load1_sum_gdi_eafa_1 inv_1
xload2_sum_gdi_eafa_1 sum_gdi_eafa_1 0 0 vdd vdd load2_sum_gdi_eafa_1 inv_1
xload3_sum_gdi_eafa_1 sum_gdi_eafa_1 0 0 vdd vdd load3_sum_gdi_eafa_1 inv_1
xload4_sum_gdi_eafa_1 sum_gdi_eafa_1 0 0 vdd vdd load4_sum_gdi_eafa_1 inv_1
.meas tran gdi_eafa_1_sum_v0 find v(sum_gdi_eafa_1) at=49.9n
.meas tran gdi_eafa_1_sum_v1 find v(sum_gdi_eafa_1) at=99.9n
.meas tran gdi_eafa_1_sum_v2 find v(sum_gdi_eafa_1) at=149.9n
.meas tran gdi_eafa_1_sum_v3 find v(sum_gdi_eafa_1) at=199.9n
.meas tran gdi_eafa_1_sum_v4 find v(sum_gdi_eafa_1) at=249.9n
.meas tran gdi_eafa_1_sum_v5 find v(sum_gdi_eafa_1) at=299.9n
.meas tran gdi_eafa_1_sum_v6 find v(sum_gdi_eafa_1) at=349.9n
.meas tran gdi_eafa_1_sum_v7 find v(sum_gdi_eafa_1) at=399.9n
.meas tran gdi_eafa_1_high_pct param='100*min(min(min(gdi_eafa_1_sum_v1,gdi_eafa_1_sum_v2),gdi_eafa_1_sum_v3),gdi_eafa_1_sum_v7)/vdd'
.meas tran gdi_eafa_1_low_pct param='100*max(max(max(gdi_eafa_1_sum_v0,gdi_eafa_1_sum_v4),gdi_eafa_1_sum_v5),gdi_eafa_1_sum_v6)/vdd'
vpwr_gdi_eafa_1_s0 vpwr_gdi_eafa_1_s0 0 {vdd}
vpb_gdi_eafa_1_s0 vpb_gdi_eafa_1_s0 0 {vdd}
xgdi_eafa_1_s0 0 0 0 0 0 vpb_gdi_eafa_1_s0 vpwr_gdi_eafa_1_s0 sum_gdi_eafa_1_s0 gdi_eafa_1
.meas tran gdi_eafa_1_i0 find i(vpwr_gdi_eafa_1_s0) at=0
.meas tran gdi_eafa_1_w0 find i(vpb_gdi_eafa_1_s0) at=0
vpwr_gdi_eafa_1_s1 vpwr_gdi_eafa_1_s1 0 {vdd}
vpb_gdi_eafa_1_s1 vpb_gdi_eafa_1_s1 0 {vdd}
xgdi_eafa_1_s1 0 0 vdd 0 0 vpb_gdi_eafa_1_s1 vpwr_gdi_eafa_1_s1 sum_gdi_eafa_1_s1 gdi_eafa_1
.meas tran gdi_eafa_1_i1 find i(vpwr_gdi_eafa_1_s1) at=0
.meas tran gdi_eafa_1_w1 find i(vpb_gdi_eafa_1_s1) at=0
vpwr_gdi_eafa_1_s2 vpwr_gdi_eafa_1_s2 0 {vdd}
vpb_gdi_eafa_1_s2 vpb_gdi_eafa_1_s2 0 {vdd}
xgdi_eafa_1_s2 0 vdd 0 0 0 vpb_gdi_eafa_1_s2 vpwr_gdi_eafa_1_s2 sum_gdi_eafa_1_s2 gdi_eafa_1
.meas tran gdi_eafa_1_i2 find i(vpwr_gdi_eafa_1_s2) at=0
.meas tran gdi_eafa_1_w2 find i(vpb_gdi_eafa_1_s2) at=0
vpwr_gdi_eafa_1_s3 vpwr_gdi_eafa_1_s3 0 {vdd}
vpb_gdi_eafa_1_s3 vpb_gdi_eafa_1_s3 0 {vdd}
xgdi_eafa_1_s3 0 vdd vdd 0 0 vpb_gdi_eafa_1_s3 vpwr_gdi_eafa_1_s3 sum_gdi_eafa_1_s3 gdi_eafa_1
.meas tran gdi_eafa_1_i3 find i(vpwr_gdi_eafa_1_s3) at=0
.meas tran gdi_eafa_1_w3 find i(vpb_gdi_eafa_1_s3) at=0
vpwr_gdi_eafa_1_s4 vpwr_gdi_eafa_1_s4 0 {vdd}
vpb_gdi_eafa_1_s4 vpb_gdi_eafa_1_s4 0 {vdd}
xgdi_eafa_1_s4 vdd 0 0 0 0 vpb_gdi_eafa_1_s4 vpwr_gdi_eafa_1_s4 sum_gdi_eafa_1_s4 gdi_eafa_1
.meas tran gdi_eafa_1_i4 find i(vpwr_gdi_eafa_1_s4) at=0
.meas tran gdi_eafa_1_w4 find i(vpb_gdi_eafa_1_s4) at=0
vpwr_gdi_eafa_1_s5 vpwr_gdi_eafa_1_s5 0 {vdd}
vpb_gdi_eafa_1_s5 vpb_gdi_eafa_1_s5 0 {vdd}
xgdi_eafa_1_s5 vdd 0 vdd 0 0 vpb_gdi_eafa_1_s5 vpwr_gdi_eafa_1_s5 sum_gdi_eafa_1_s5 gdi_eafa_1
.meas tran gdi_eafa_1_i5 find i(vpwr_gdi_eafa_1_s5) at=0
.meas tran gdi_eafa_1_w5 find i(vpb_gdi_eafa_1_s5) at=0
vpwr_gdi_eafa_1_s6 vpwr_gdi_eafa_1_s6 0 {vdd}
vpb_gdi_eafa_1_s6 vpb_gdi_eafa_1_s6 0 {vdd}
xgdi_eafa_1_s6 vdd vdd 0 0 0 vpb_gdi_eafa_1_s6 vpwr_gdi_eafa_1_s6 sum_gdi_eafa_1_s6 gdi_eafa_1
.meas tran gdi_eafa_1_i6 find i(vpwr_gdi_eafa_1_s6) at=0
.meas tran gdi_eafa_1_w6 find i(vpb_gdi_eafa_1_s6) at=0
vpwr_gdi_eafa_1_s7 vpwr_gdi_eafa_1_s7 0 {vdd}
vpb_gdi_eafa_1_s7 vpb_gdi_eafa_1_s7 0 {vdd}
xgdi_eafa_1_s7 vdd vdd vdd 0 0 vpb_gdi_eafa_1_s7 vpwr_gdi_eafa_1_s7 sum_gdi_eafa_1_s7 gdi_eafa_1
.meas tran gdi_eafa_1_i7 find i(vpwr_gdi_eafa_1_s7) at=0
.meas tran gdi_eafa_1_w7 find i(vpb_gdi_eafa_1_s7) at=0
.meas tran gdi_eafa_1_ivpwr_pa param='-1e12*min(min(min(min(min(min(min(gdi_eafa_1_i0,gdi_eafa_1_i1),gdi_eafa_1_i2),gdi_eafa_1_i3),gdi_eafa_1_i4),gdi_eafa_1_i5),gdi_eafa_1_i6),gdi_eafa_1_i7)'
.meas tran gdi_eafa_1_isupply_pa param='-1e12*min(min(min(min(min(min(min(gdi_eafa_1_i0+gdi_eafa_1_w0,gdi_eafa_1_i1+gdi_eafa_1_w1),gdi_eafa_1_i2+gdi_eafa_1_w2),gdi_eafa_1_i3+gdi_eafa_1_w3),gdi_eafa_1_i4+gdi_eafa_1_w4),gdi_eafa_1_i5+gdi_eafa_1_w5),gdi_eafa_1_i6+gdi_eafa_1_w6),gdi_eafa_1_i7+gdi_eafa_1_w7)'

.tran 0.1n 400n 0 1n
.end
