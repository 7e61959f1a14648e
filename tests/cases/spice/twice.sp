figure printed twice deck
* ==========================================================================================
* twice.sp: prints one figure name with two values
* ==========================================================================================

V1 a 0 dc 1
R1 a 0 1k

.control
set num_threads=1
op
echo "good = 1.5"
echo "good = 2.5"
.endc

.end
