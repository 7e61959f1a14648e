deck without a thread setting
* ==========================================================================================
* no_thread_setting.sp: leaves ngspice's thread count at its default
* ==========================================================================================

V1 a 0 dc 1
R1 a 0 1k

.control
op
echo "good = 1.5"
.endc

.end
