* ============================================================================
* whastrip.spice        Strip readout channel, top level
* ============================================================================

.subckt whastrip in vth ibias trim4 trim3 trim2 trim1 trim0 hit vdd vss

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias   ibias nb_pre pb_pre nb_post nb_comp pb_trim vref vdd vss bias
xpre    in pre_out pre_out nb_pre pb_pre vdd vss preamp
xpost   pre_out tap post_out post_out vref nb_post vdd vss postamp
xcomp   post_out vth hit nb_comp vdd vss comparator
xtrim   tap trim4 trim3 trim2 trim1 trim0 pb_trim vdd vss trimdac

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
* Plain capacitors model routing only. The 0.2 pF on in stands for the bond
* pad and the input line.
cwin    in       vss 200f
cwpre   pre_out  vss 15f
cwpost  post_out vss 15f
cwtap   tap      vss 5f
cwnpre  nb_pre   vss 20f
cwppre  pb_pre   vss 20f
cwnpost nb_post  vss 20f
cwncmp  nb_comp  vss 20f
cwptr   pb_trim  vss 20f
cwvref  vref     vss 20f
cwhit   hit      vss 5f

.ends whastrip
