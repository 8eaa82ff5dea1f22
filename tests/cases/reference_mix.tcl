# Mix kind of the bias reference, after reference_threshold.tcl: RREF splits into RREF and RREFV.
set reference mix
dict set resistors rrefv {length 60.0 segments 2}
