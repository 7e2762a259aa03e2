* Butterfly of rf_cell_2w4r, hold and read
* Instance A has S forced through its hierarchical name and gives Q = f(S).
* Instance B has Q forced and gives S = g(Q). The post script finds the squares.

.param vdd=1.2
.csparam supply={vdd}

* supplies and idle ports
vdd vdd 0 {vdd}
vwbl wbl 0 0
vwwl wwl 0 0
vwwlb wwlb 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}

* cells under test
xa wbl wbl wwl wwl wwlb wwlb rwl rwl rwl rwl rbl rbl rbl rbl vdd 0 rf_cell_2w4r
xb wbl wbl wwl wwl wwlb wwlb rwl rwl rwl rwl rbl rbl rbl rbl vdd 0 rf_cell_2w4r

* forcing sources
vforce force 0 0
vsa force xa.s 0
vqb force xb.q 0

.control
set wr_singlescale=false

* sweep with the ports idle
dc vforce 0 $&supply 2m
wrdata hold_forward.txt v(xa.q)
wrdata hold_feedback.txt v(xb.s)

* sweep again with every read wordline high
alter vrwl dc=$&supply
dc vforce 0 $&supply 2m
wrdata read_forward.txt v(xa.q)
wrdata read_feedback.txt v(xb.s)
.endc

.end
