failed measure deck
* ==========================================================================================
* failed_measure.sp: a measure outside the simulated time
* ==========================================================================================

V1 a 0 dc 1
R1 a 0 1k

.control
set num_threads=1
tran 1n 100n
meas tran late find v(a) at=1u
echo "good = 1.5"
.endc

.end
