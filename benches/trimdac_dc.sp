trimdac code scan
* ============================================================================
* trimdac_dc.sp         Trim DAC output current at each code
* ============================================================================

vdd     vdd     0       {vdd}
itr     ptr     0       1u
xmptr   ptr     ptr     vdd     vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtap    tap     0       0.95
vt4     trim4   0       0
vt3     trim3   0       0
vt2     trim2   0       0
vt1     trim1   0       0
vt0     trim0   0       0
xdac    tap trim4 trim3 trim2 trim1 trim0 ptr vdd 0 trimdac

.control
save vtap#branch vdd
op
set supply = "$&v(vdd)"
set last = "$curplot"
set previous = 0
set compared = 0
set nonmonotonic = 0
set code = 0
while $code < 32
  let b4 = floor($code / 16)
  let b3 = floor($code / 8) - 2 * floor($code / 16)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b0 = $code - 2 * floor($code / 2)
  alter vt4 dc = b4 * $supply
  alter vt3 dc = b3 * $supply
  alter vt2 dc = b2 * $supply
  alter vt1 dc = b1 * $supply
  alter vt0 dc = b0 * $supply
  op
  let current_na = vtap#branch * 1e9
  echo "current_na_$code = $&current_na"

  * An operating point that made no new plot would reread the last current,
  * so such a code is left out of the comparison and voids the count.
  strcmp differs $curplot $last
  set last = "$curplot"
  if $differs ne 0
    if $code > 0
      let count = $compared + 1
      set compared = "$&count"
      if current_na le $previous
        let count = $nonmonotonic + 1
        set nonmonotonic = "$&count"
      end
    end
    set previous = "$&current_na"
  end

  let next = $code + 1
  set code = "$&next"
end

echo "compared_steps = $compared"
if $compared eq 31
  echo "nonmonotonic_steps = $nonmonotonic"
end
.endc
.end
