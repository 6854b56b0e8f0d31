# expect: error
source flow/reports.tcl
set text "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (1.5, 2.5) on Layer Metal2\nviolation type: Short\n"
puts "check_drc_garbled = [drc_count $text]"
