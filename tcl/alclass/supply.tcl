# ==========================================================================================
# supply.tcl: the drain supply VPA from the rating and k_pk
# ==========================================================================================

package require alclass::spec

namespace eval ::alclass::supply {}

# A voltage rounded down to a whole 10 mV. The guard keeps a quotient that lands on a step,
# such as 0.37 held as 0.36999999999999994, on that step.
proc ::alclass::supply::floor_10mv {v} {
    return [format %.2f [expr {floor($v * 100.0 + 1e-9) / 100.0}]]
}

# VPA = floor_10mV((1 - margin) rating / (pa_scale_max k_pk)), as a dict with its reasons.
proc ::alclass::supply::choose {spec k_pk} {
    if {![::alclass::record::number $k_pk] || $k_pk <= 1.0} {
        error "supply: k_pk '$k_pk' is not a peak-to-supply ratio above 1"
    }
    lassign [::alclass::spec::rating $spec] name rating source
    set margin [::alclass::spec::get $spec rating_margin]
    set pa_max [::alclass::spec::pa_scale_max $spec]
    set limit [expr {$rating * (1.0 - $margin)}]
    set vpa [floor_10mv [expr {$limit / ($pa_max * $k_pk)}]]
    if {$vpa <= 0} {
        error "supply: no drain supply of at least 10 mV keeps k_pk $k_pk under $limit V"
    }
    set peak [expr {$vpa * $pa_max * $k_pk}]
    return [dict create vpa_v $vpa k_pk $k_pk rating $name rating_v $rating source $source \
        margin $margin limit_v $limit pa_scale_max $pa_max peak_v $peak \
        peak_margin_pct [expr {100.0 * ($rating - $peak) / $rating}]]
}

package provide alclass::supply 0.1
