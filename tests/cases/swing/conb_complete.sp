* Swing case: conb_1 at its one vector
* Written by tests/cases/swing/make_cases.py from python -m epilay.models.swing deck, for this cell alone.

.option method=gear abstol=1e-15 gmin=1e-15

* supply of the loads and the n-wells
vvdd vdd 0 {vdd}

* conb_1
vpwr_conb_1 vpwr_conb_1 0 {vdd}
xconb_1 0 0 vdd vpwr_conb_1 hi_conb_1 lo_conb_1 conb_1
xload1_hi_conb_1 hi_conb_1 0 0 vdd vdd load1_hi_conb_1 inv_1
xload2_hi_conb_1 hi_conb_1 0 0 vdd vdd load2_hi_conb_1 inv_1
xload3_hi_conb_1 hi_conb_1 0 0 vdd vdd load3_hi_conb_1 inv_1
xload4_hi_conb_1 hi_conb_1 0 0 vdd vdd load4_hi_conb_1 inv_1
xload1_lo_conb_1 lo_conb_1 0 0 vdd vdd load1_lo_conb_1 inv_1
xload2_lo_conb_1 lo_conb_1 0 0 vdd vdd load2_lo_conb_1 inv_1
xload3_lo_conb_1 lo_conb_1 0 0 vdd vdd load3_lo_conb_1 inv_1
xload4_lo_conb_1 lo_conb_1 0 0 vdd vdd load4_lo_conb_1 inv_1
.meas tran conb_1_hi_v0 find v(hi_conb_1) at=49.9n
.meas tran conb_1_lo_v0 find v(lo_conb_1) at=49.9n
.meas tran conb_1_high_pct param='100*conb_1_hi_v0/vdd'
.meas tran conb_1_low_pct param='100*conb_1_lo_v0/vdd'
vpwr_conb_1_s0 vpwr_conb_1_s0 0 {vdd}
vpb_conb_1_s0 vpb_conb_1_s0 0 {vdd}
xconb_1_s0 0 0 vpb_conb_1_s0 vpwr_conb_1_s0 hi_conb_1_s0 lo_conb_1_s0 conb_1
.meas tran conb_1_i0 find i(vpwr_conb_1_s0) at=0
.meas tran conb_1_w0 find i(vpb_conb_1_s0) at=0
.meas tran conb_1_ivpwr_pa param='-1e12*conb_1_i0'
.meas tran conb_1_isupply_pa param='-1e12*(conb_1_i0+conb_1_w0)'

.tran 0.1n 50n 0 1n
.end
