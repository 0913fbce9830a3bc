NAKIVA bias cell headroom of every transistor, schematic only

* The extraction renumbers devices, so this deck runs on the schematic (run_deck.py).
.option method=gear reltol=1e-4
.include $ROOT/benches/blocks/bias_fixture.inc

.control
save v(vdd)
foreach dev mp0 mp1 mp2 mp3 mp4 mp5 mp6
  save @n.xbias.x{$dev}.nsg13_hv_pmos[vds] @n.xbias.x{$dev}.nsg13_hv_pmos[vdss]
end
foreach dev mn0 mn1
  save @n.xbias.x{$dev}.nsg13_hv_nmos[vds] @n.xbias.x{$dev}.nsg13_hv_nmos[vdss]
end

tran 10n 20u

* least VDS - VDSAT over the settled window
let outside = 1e3*(time lt 15e-6)
foreach dev mp0 mp1 mp2 mp3 mp4 mp5 mp6
  let margin = -1e3
  let margin = @n.xbias.x{$dev}.nsg13_hv_pmos[vds] - @n.xbias.x{$dev}.nsg13_hv_pmos[vdss]
  let least = vecmin(margin + outside)
  if least < -100
    echo "error: no record for $dev"
  end
  echo "headroom_$dev = $&least"
end
foreach dev mn0 mn1
  let margin = -1e3
  let margin = @n.xbias.x{$dev}.nsg13_hv_nmos[vds] - @n.xbias.x{$dev}.nsg13_hv_nmos[vdss]
  let least = vecmin(margin + outside)
  if least < -100
    echo "error: no record for $dev"
  end
  echo "headroom_$dev = $&least"
end
.endc
