# The trim search's deck at DC on the sensing chain (ptd_sense), shared by dtrange and the model
# bench: the corner's header and netlist, ptd_sense held as the logic holds it in a search
# (dc_pins.inc), Mhot's fingers and the logic level for search.inc. BODY is the rest of the
# .control part; @OFFSET@ and @DTS@ in it become OFFSET and DTS.
#   dc_search_deck TITLE OFFSET DTS BODY     (needs SIGNOFF_HEADER, SIGNOFF_NETLIST and $root)
proc dc_search_deck {title offset dts body} {
    global env root
    return [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @ROOT@ $root @OFFSET@ $offset @DTS@ $dts] "* $title
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ptd_sense.spice
.param dta_hot = 0 dta_ref = 0
.include @ROOT@/benches/dc_pins.inc

.control
set core = xana.xcore.
.include @ROOT@/benches/fingers.inc
let vdl = @vddd\[dc\]
set vdl = \$&vdl
let thd = vdl/2
set thd = \$&thd
$body.endc
.end
"]
}
