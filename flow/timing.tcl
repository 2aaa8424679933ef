# make timing sets SENSLICE_ODB, SENSLICE_LIB (the folder of senslice_CORNER.lib),
# SENSLICE_RCX (the flow platform's extraction rules) and SENSLICE_OUT, where the
# reports go; 'senslice timing' reads them.

set corners {ss ff}
set out $::env(SENSLICE_OUT)

read_db $::env(SENSLICE_ODB)
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $::env(SENSLICE_LIB)/senslice_$corner.lib
}
read_sdc flow/core.sdc

# The platform's rules hold one process corner, so both timing corners read the
# same parasitics.
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $::env(SENSLICE_RCX)
write_spef $out/core.spef
foreach corner $corners {
  read_spef -corner $corner $out/core.spef
}
report_parasitic_annotation -report_unannotated > $out/parasitics.rpt

# the Liberty that each corner times with, by its conditions
foreach corner $corners {
  sta::redirect_file_begin $out/liberty_$corner.rpt
  foreach {inst from to} {csff_0 CK Q tgff_0 CK Q ro_nand A Y ro_inv_0 A Y} {
    report_dcalc -from $inst/$from -to $inst/$to -scene $corner -max -digits 4
  }
  sta::redirect_file_end
}

# what is left unconstrained, and the combinational loops
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -generated_clocks \
  > $out/constraints.rpt
check_setup -verbose -loops > $out/loops.rpt

# the worst path to every endpoint
set options {-format full_clock_expanded -fields {slew cap} -digits 4 -group_path_count 1000
  -endpoint_path_count 1}
report_checks -path_delay max -scenes ss {*}$options > $out/setup_ss.rpt
report_checks -path_delay min -scenes ss {*}$options > $out/hold_ss.rpt
report_checks -path_delay min -scenes ff {*}$options > $out/hold_ff.rpt

# the middle slice of each column to the next, for a rising and a falling D, which
# the chain bench measures at ss; the setup path loads Q with the greatest of D's
# capacitance range and the hold path with the least
set slices 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[regexp {^csff_[0-9]+$} [$inst getName]]} {
    incr slices
  }
}
set launch [expr {$slices / 2 - 1}]
foreach {delay file} [list max $out/clock_to_d_ss.rpt min $out/clock_to_d_min_ss.rpt] {
  file delete $file
  foreach kind {csff tgff} {
    foreach to {-rise_to -fall_to} {
      report_checks -path_delay $delay -scenes ss -from [get_pins ${kind}_$launch/CK] \
        $to [get_pins ${kind}_[expr {$launch + 1}]/D] {*}$options >> $file
    }
  }
}
