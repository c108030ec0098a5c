# ============================================================================
# names.tcl             Clock tree names without bare brackets
# ============================================================================

# The tree builder names its buffers and nets after the clock net, so each
# hit clock gives names with bare brackets (clkbuf_0_hit[3]). The SPEF reader
# then finds neither, and those nets lose their parasitics, so the brackets
# are turned into underscores here. Port nets keep their bus names.
set block [ord::get_db_block]
set objects [$block getInsts]
foreach net [$block getNets] {
    if {[llength [$net getBTerms]] == 0} { lappend objects $net }
}

set renamed 0
foreach object $objects {
    set name [$object getName]
    if {[string first "\[" $name] < 0 || [string first "\\\[" $name] >= 0} continue
    set plain [string map {[ _ ] _} $name]
    if {[$block findInst $plain] ne "NULL" || [$block findNet $plain] ne "NULL"} {
        utl::error FLW 900 "cannot rename $name, $plain is taken"
    }
    $object rename $plain
    incr renamed
}
utl::info FLW 901 "renamed $renamed clock tree objects"
