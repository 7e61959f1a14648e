figure without a value deck
* ==========================================================================================
* nan_figure.sp: prints a figure as nan, as a failed expression does
* ==========================================================================================

V1 a 0 dc 1
R1 a 0 1k

.control
set num_threads=1
op
echo "good = 1.5"
echo "bad = nan"
.endc

.end
