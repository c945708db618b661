* Input buffer and prescaler
.subckt dobet_core in mc fp vdd vss
xbuf in ck vdd vss dobet_buf
xpresc ck mc fp vdd vss dobet_presc

* wire, estimated: ck runs from the buffer to the clocked gates of the 2/3 stage
cw_ck ck vss 3f
.ends dobet_core
