divider test deck
* ==========================================================================================
* divider.sp: a resistive divider whose ratio the test sets
* ==========================================================================================

.param ratio = @RATIO@
V1 a 0 dc 1
R1 a b {1k * (1 - ratio)}
R2 b 0 {1k * ratio}

.control
set num_threads=1
op
let vb = v(b)
echo "ratio = @RATIO@"
echo "vb = $&vb"
wrdata divider_out v(b)
.endc

.end
