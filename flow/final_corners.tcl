# worst setup and hold slack of each corner, into the finish metrics
foreach corner $::env(CORNERS) {
  foreach {side check} {max setup min hold} {
    set slacks {}
    foreach path [find_timing_paths -corner $corner -path_delay $side -group_path_count 1] {
      lappend slacks [get_property $path slack]
    }
    if { ![llength $slacks] } {
      error "no $check path at the $corner corner"
    }
    set worst [tcl::mathfunc::min {*}$slacks]
    puts "worst $check slack at $corner: $worst"
    utl::metric_float "timing__${check}__ws__corner:$corner" $worst
  }
}
