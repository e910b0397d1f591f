* pair_offset  input offset of both test pairs at equal drain currents
* ------------------------------------------------------------------
* Each pair gets an ideal 26 uA tail (twice ID3 of the op-amp), its
* drains are held at 0.8 V and INP is swept around INN = 1.0 V.  The
* offset is INP - INN where the two drain currents are equal.
* ------------------------------------------------------------------
.param vin=1.0 vdrain=0.8 itail=26u

Vdd vdd 0 {vdd}

* small pair
Xsmall inp_s inn_s da_s db_s s_s vdd pair_w2_l1_u4
Itail_s vdd s_s {itail}
Vinn_s inn_s 0 {vin}
Vd_s inp_s inn_s 0
Vda_s da_s 0 {vdrain}
Vdb_s db_s 0 {vdrain}

* large pair
Xlarge inp_l inn_l da_l db_l s_l vdd pair_w6_l2_u8
Itail_l vdd s_l {itail}
Vinn_l inn_l 0 {vin}
Vd_l inp_l inn_l 0
Vda_l da_l 0 {vdrain}
Vdb_l db_l 0 {vdrain}

.control
dc Vd_s -60m 60m 0.1m
let unbalance_s = i(vda_s) - i(vdb_s)
meas dc vos_s when unbalance_s=0
let vos_small_mv = vos_s * 1000
print vos_small_mv
dc Vd_l -60m 60m 0.1m
let unbalance_l = i(vda_l) - i(vdb_l)
meas dc vos_l when unbalance_l=0
let vos_large_mv = vos_l * 1000
print vos_large_mv
op
let vsg_large_v = v(s_l) - v(inn_l)
print vsg_large_v
.endc
.end
