switch finger count
* ==========================================================================================
* finger_count.sp: drain capacitance per finger against the finger count
* ==========================================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27
.param fingers = 2

VD d 0 dc 0.36 ac 1
VG g 0 dc 0
XM1 d g 0 0 sg13_lv_nmos w={5u * fingers} l=0.13u ng={fingers}

.control
set num_threads=1
foreach n 1 2 20 50 100
    alterparam fingers = $n
    reset
    ac lin 1 2.45e9 2.45e9
    let c = -imag(i(VD)) / (2 * pi * 2.45e9) / $n
    echo "cds_ng$n = $&c"
end
.endc

.end
