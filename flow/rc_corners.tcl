# ==============================================================================
# rc_corners.tcl    maximum and minimum RC of the kit
# ==============================================================================

# The kit's reference extraction rules (IHP_rcx_patterns.rules, from IHP's own
# extractor) are nominal only. Its maximum and minimum sets
# (ihp-sg13g2.max.magic.rules, ihp-sg13g2.min.magic.rules) were made with Magic,
# and their nominal set (ihp-sg13g2.nom.magic.rules) gives 2.2 times the
# reference capacitance on the routed trim logic. So only their spread about
# their own nominal set is taken, and it scales the reference extraction. All
# four lie in libs.tech/librelane/openrcx of the kit.
#
# Each factor covers Metal1 to Metal5 and is rounded outward.
#   resistance    max/nom 1.227 (Metal1) and 1.170 (Metal2 to Metal5), the
#                 same for every width and spacing of a layer
#                 min/nom 0.773 (Metal1) and 0.830 (Metal2 to Metal5)
#   capacitance   median of max/nom over a layer's patterns 1.114 to 1.124
#                 (Metal5, Metal3), of min/nom 0.862 to 0.895 (Metal3, Metal5)
# The kit gives no spread for vias. The resistance factor scales them too,
# which widens both corners.

set rc_corners {
    slow {resistance 1.23 capacitance 1.13}
    fast {resistance 0.77 capacitance 0.86}
}
