garbled output deck
* ==========================================================================================
* garbled.sp: prints a figure line whose value is no number
* ==========================================================================================

V1 a 0 dc 1
R1 a 0 1k

.control
set num_threads=1
op
echo "good = 1.5"
echo "bad = 1.5x"
.endc

.end
