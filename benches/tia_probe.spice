* Tian probe runs of the TIA alone, for every source in $sources and gain codes 0, 34 and 63
* A source is the coil's self-capacitance in pF, or open for no coil at all (its lead at 1 Tohm).
.control
save fb vloop#branch
let supply = @vsup[dc]

foreach source $sources
  strcmp unplugged "$source" "open"
  if $unplugged = 0
    alter @r.xcoil.resr[resistance] = 1e12
  else
    alter @r.xcoil.resr[resistance] = 10m
    let farads = $source * 1e-12
    alter @c.xcoil.cself[capacitance] = farads
  end

  foreach code 0 34 63
    let bits = 32
    foreach pin vg5 vg4 vg3 vg2 vg1 vg0
      let level = supply*(floor($code/bits) - 2*floor($code/(2*bits)))
      alter @$pin[dc] = level
      let bits = bits/2
    end
    alter @vloop[acmag] = 1
    ac dec 40 1k 1g
    wrdata {$source}_g{$code}_v.dat v(fb) i(vloop)
    alter @vloop[acmag] = 0
    alter @iloop[acmag] = 1
    ac dec 40 1k 1g
    wrdata {$source}_g{$code}_i.dat v(fb) i(vloop)
    alter @iloop[acmag] = 0
  end
end
.endc
