* Swing case: inv_1 read during its input edge
* Written by tests/cases/swing/make_cases.py from python -m epilay.models.swing deck, then changed as the line above says.

.option method=gear abstol=1e-15 gmin=1e-15

* supply of the loads and the n-wells
vvdd vdd 0 {vdd}

* inv_1
vpwr_inv_1 vpwr_inv_1 0 {vdd}
va_inv_1 a_inv_1 0 pwl(0 0 50n 0 50.1n {vdd})
xinv_1 a_inv_1 0 0 vdd vpwr_inv_1 y_inv_1 inv_1
xload1_y_inv_1 y_inv_1 0 0 vdd vdd load1_y_inv_1 inv_1
xload2_y_inv_1 y_inv_1 0 0 vdd vdd load2_y_inv_1 inv_1
xload3_y_inv_1 y_inv_1 0 0 vdd vdd load3_y_inv_1 inv_1
xload4_y_inv_1 y_inv_1 0 0 vdd vdd load4_y_inv_1 inv_1
.meas tran inv_1_y_v0 find v(y_inv_1) at=50.05n
.meas tran inv_1_y_v1 find v(y_inv_1) at=99.9n
.meas tran inv_1_high_pct param='100*inv_1_y_v0/vdd'
.meas tran inv_1_low_pct param='100*inv_1_y_v1/vdd'
vpwr_inv_1_s0 vpwr_inv_1_s0 0 {vdd}
vpb_inv_1_s0 vpb_inv_1_s0 0 {vdd}
xinv_1_s0 0 0 0 vpb_inv_1_s0 vpwr_inv_1_s0 y_inv_1_s0 inv_1
.meas tran inv_1_i0 find i(vpwr_inv_1_s0) at=0
.meas tran inv_1_w0 find i(vpb_inv_1_s0) at=0
vpwr_inv_1_s1 vpwr_inv_1_s1 0 {vdd}
vpb_inv_1_s1 vpb_inv_1_s1 0 {vdd}
xinv_1_s1 vdd 0 0 vpb_inv_1_s1 vpwr_inv_1_s1 y_inv_1_s1 inv_1
.meas tran inv_1_i1 find i(vpwr_inv_1_s1) at=0
.meas tran inv_1_w1 find i(vpb_inv_1_s1) at=0
.meas tran inv_1_ivpwr_pa param='-1e12*min(inv_1_i0,inv_1_i1)'
.meas tran inv_1_isupply_pa param='-1e12*min(inv_1_i0+inv_1_w0,inv_1_i1+inv_1_w1)'

.tran 0.1n 100n 0 1n
.end
