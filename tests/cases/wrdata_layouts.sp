* One complex and one real vector written in the four wrdata layouts
* (per-vector scale or wr_singlescale, with or without wr_vecnames).
V1    in    0 dc 0 ac 1
R1    in    rfout 50       ; divider: v(rfout) = 1/2 at low frequency
C1    rfout 0 1p           ; pole at 6.4 GHz: a phase to carry in im
R2    rfout 0 50
.control
set num_threads=1
ac lin 5 1e9 5e9
wrdata multi_bare.txt v(rfout) vdb(rfout)
set wr_vecnames
wrdata multi_named.txt v(rfout) vdb(rfout)
set wr_singlescale
wrdata single_named.txt v(rfout) vdb(rfout)
unset wr_vecnames
wrdata single_bare.txt v(rfout) vdb(rfout)
.endc
.end
