# The size record reader: tcl/alclass/record.tcl.
source [file join [file dirname [info script]] common.tcl]
set dir [scratch record]

test record-1 {the committed record reads, with every key the switch needs} -body {
    set rec [::alclass::record::read [file join $::root design classe_lv.design]]
    lmap k {switch_fingers switch_finger_w_um switch_l_um switch_ipk_ma csh_w_um csh_l_um} {
        ::alclass::record::get $rec $k
    }
} -result {50 5 0.13 20 24.850 24.850}

test record-2 {a missing file fails, naming the path} -body {
    ::alclass::record::read [file join $dir absent.design]
} -returnCodes error -match glob -result "record */absent.design: cannot read the file"

test record-3 {a missing key fails, naming the path and the key} -body {
    set rec [::alclass::record::read [case one_key.design]]
    ::alclass::record::get $rec csh_w_um
} -returnCodes error -match glob -result "record */one_key.design: key csh_w_um is missing"

test record-4 {a value that is not a number fails, naming the key} -body {
    ::alclass::record::read [case unit_in_value.design]
} -returnCodes error -match glob -result "record */unit_in_value.design, key switch_finger_w_um: value '5um' is not a number"

test record-5 {a garbled line fails, naming the line} -body {
    ::alclass::record::read [case garbled.design]
} -returnCodes error -match glob -result "record */garbled.design, line 3: not a `key value` line: switch_l_um = 0.13"

test record-6 {a key given twice fails} -body {
    ::alclass::record::read [case twice.design]
} -returnCodes error -match glob -result "record */twice.design, key csh_w_um: given twice (line 3)"

test record-7 {a finger count must be a whole number} -body {
    set rec [::alclass::record::read [case half_finger.design]]
    ::alclass::record::count $rec switch_fingers
} -returnCodes error -match glob -result "*switch_fingers: '49.5' is not a whole number of at least 1"

test record-8 {an empty file reads as a record with no keys, and any key asked for is missing} -body {
    set rec [::alclass::record::read [case empty.design]]
    ::alclass::record::get $rec switch_fingers
} -returnCodes error -match glob -result "*key switch_fingers is missing"

test record-9 {a value written as nan fails} -body {
    ::alclass::record::read [case nan_value.design]
} -returnCodes error -match glob -result "record */nan_value.design, key switch_finger_w_um: value 'nan' is not a number"

cleanupTests
