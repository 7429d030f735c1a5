* Bench fixture closed on the transient's last clock, then the operating point of the phase-2
* network beside the transient, node by node. Needs the a_* averages in the current plot, vsup,
* and sum_hold (the summing-node hold in ohms).

* transient values, kept as strings because op opens a plot of its own
set t_o1p = "$&a_o1p"
set t_o1n = "$&a_o1n"
set t_outp = "$&a_outp"
set t_outn = "$&a_outn"
set t_sp = "$&a_sp"
set t_sn = "$&a_sn"
set t_w1 = "$&a_w1"
set t_w2 = "$&a_w2"

* wells on the detector's dc law, summing nodes held, outputs closing the differential dc loop
let d = a_o1p - a_w1
alter vfw1p dc = d
let d = a_o1n - a_w1
alter vfw1n dc = d
let d = a_outp - a_w2
alter vfw2p dc = d
let d = a_outn - a_w2
alter vfw2n dc = d
let d = a_outp - a_sp
alter vfsp dc = d
let d = a_outn - a_sn
alter vfsn dc = d
alter rfw1p = 1e8
alter rfw1n = 1e8
alter rfw2p = 1e8
alter rfw2n = 1e8
alter vhsp dc = a_sp
alter vhsn dc = a_sn
alter rfsp = 1e8
alter rfsn = 1e8
alter rhsp = $sum_hold
alter rhsn = $sum_hold

* reset released, phase 2
alter vrst dc = 0
alter vrstb dc = $vsup
alter vp1 dc = 0
alter vp1b dc = $vsup
alter vp2 dc = $vsup

op
let op_o1p = v(xdut.o1p)
let op_o1n = v(xdut.o1n)
let op_outp = v(outp)
let op_outn = v(outn)
let op_sp = v(sp)
let op_sn = v(sn)
let op_w1 = v(xdut.well1)
let op_w2 = v(xdut.well2)
echo "fixture against transient, volts: node, last clock of the transient, operating point"
echo "fixture o1p $t_o1p $&op_o1p"
echo "fixture o1n $t_o1n $&op_o1n"
echo "fixture outp $t_outp $&op_outp"
echo "fixture outn $t_outn $&op_outn"
echo "fixture sp $t_sp $&op_sp"
echo "fixture sn $t_sn $&op_sn"
echo "fixture well1 $t_w1 $&op_w1"
echo "fixture well2 $t_w2 $&op_w2"
