* Swing case: the high figure of gdi_and2_1 reads a low level
* Written by tests/cases/swing/make_cases.py from python -m epilay.models.swing deck, then changed as the line above says.

.option method=gear abstol=1e-15 gmin=1e-15

* supply of the loads and the n-wells
vvdd vdd 0 {vdd}

* gdi_and2_1
vpwr_gdi_and2_1 vpwr_gdi_and2_1 0 {vdd}
va_gdi_and2_1 a_gdi_and2_1 0 pwl(0 0 50n 0 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n {vdd})
vb_gdi_and2_1 b_gdi_and2_1 0 pwl(0 0 50n 0 50.1n {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd})
xgdi_and2_1 a_gdi_and2_1 b_gdi_and2_1 0 0 vdd vpwr_gdi_and2_1 x_gdi_and2_1 gdi_and2_1
xload1_x_gdi_and2_1 x_gdi_and2_1 0 0 vdd vdd load1_x_gdi_and2_1 inv_1
xload2_x_gdi_and2_1 x_gdi_and2_1 0 0 vdd vdd load2_x_gdi_and2_1 inv_1
xload3_x_gdi_and2_1 x_gdi_and2_1 0 0 vdd vdd load3_x_gdi_and2_1 inv_1
xload4_x_gdi_and2_1 x_gdi_and2_1 0 0 vdd vdd load4_x_gdi_and2_1 inv_1
.meas tran gdi_and2_1_x_v0 find v(x_gdi_and2_1) at=49.9n
.meas tran gdi_and2_1_x_v1 find v(x_gdi_and2_1) at=99.9n
.meas tran gdi_and2_1_x_v2 find v(x_gdi_and2_1) at=149.9n
.meas tran gdi_and2_1_x_v3 find v(x_gdi_and2_1) at=199.9n
.meas tran gdi_and2_1_high_pct param='100*gdi_and2_1_x_v2/vdd'
.meas tran gdi_and2_1_low_pct param='100*max(max(gdi_and2_1_x_v0,gdi_and2_1_x_v1),gdi_and2_1_x_v2)/vdd'
vpwr_gdi_and2_1_s0 vpwr_gdi_and2_1_s0 0 {vdd}
vpb_gdi_and2_1_s0 vpb_gdi_and2_1_s0 0 {vdd}
xgdi_and2_1_s0 0 0 0 0 vpb_gdi_and2_1_s0 vpwr_gdi_and2_1_s0 x_gdi_and2_1_s0 gdi_and2_1
.meas tran gdi_and2_1_i0 find i(vpwr_gdi_and2_1_s0) at=0
.meas tran gdi_and2_1_w0 find i(vpb_gdi_and2_1_s0) at=0
vpwr_gdi_and2_1_s1 vpwr_gdi_and2_1_s1 0 {vdd}
vpb_gdi_and2_1_s1 vpb_gdi_and2_1_s1 0 {vdd}
xgdi_and2_1_s1 0 vdd 0 0 vpb_gdi_and2_1_s1 vpwr_gdi_and2_1_s1 x_gdi_and2_1_s1 gdi_and2_1
.meas tran gdi_and2_1_i1 find i(vpwr_gdi_and2_1_s1) at=0
.meas tran gdi_and2_1_w1 find i(vpb_gdi_and2_1_s1) at=0
vpwr_gdi_and2_1_s2 vpwr_gdi_and2_1_s2 0 {vdd}
vpb_gdi_and2_1_s2 vpb_gdi_and2_1_s2 0 {vdd}
xgdi_and2_1_s2 vdd 0 0 0 vpb_gdi_and2_1_s2 vpwr_gdi_and2_1_s2 x_gdi_and2_1_s2 gdi_and2_1
.meas tran gdi_and2_1_i2 find i(vpwr_gdi_and2_1_s2) at=0
.meas tran gdi_and2_1_w2 find i(vpb_gdi_and2_1_s2) at=0
vpwr_gdi_and2_1_s3 vpwr_gdi_and2_1_s3 0 {vdd}
vpb_gdi_and2_1_s3 vpb_gdi_and2_1_s3 0 {vdd}
xgdi_and2_1_s3 vdd vdd 0 0 vpb_gdi_and2_1_s3 vpwr_gdi_and2_1_s3 x_gdi_and2_1_s3 gdi_and2_1
.meas tran gdi_and2_1_i3 find i(vpwr_gdi_and2_1_s3) at=0
.meas tran gdi_and2_1_w3 find i(vpb_gdi_and2_1_s3) at=0
.meas tran gdi_and2_1_ivpwr_pa param='-1e12*min(min(min(gdi_and2_1_i0,gdi_and2_1_i1),gdi_and2_1_i2),gdi_and2_1_i3)'
.meas tran gdi_and2_1_isupply_pa param='-1e12*min(min(min(gdi_and2_1_i0+gdi_and2_1_w0,gdi_and2_1_i1+gdi_and2_1_w1),gdi_and2_1_i2+gdi_and2_1_w2),gdi_and2_1_i3+gdi_and2_1_w3)'

.tran 0.1n 200n 0 1n
.end
