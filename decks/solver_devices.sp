* jleak solver device tables: {{title}}
* One deck per flavour, corner and temperature.
*
* Terminal currents of one nmos and one pmos (l={{l}}, nfin={{nfin}}) over gate, source and
* drain voltages relative to the bulk, for the own transient solver (src/solver/table.rs).
* One device per drain-source voltage ({{nvds}} of each type, `N{n|p}<k>`): every device
* shares the gate node, the source node and the bulk (ground) and has its own drain, held
* {{vds_list}} V above its source by a fixed source. Every node is driven, so the devices do
* not interact, and one operating point gives a whole Vds row. The gate and source sweep in
* the control loop below; the pmos gate and source sources are reversed, so its nodes sit at
* the negated voltages (nmos-equivalent biases) with the same loop values (a loop value
* written as `-$v` reads `--0.1` for negative values).
*
* Currents are the model's own operating-point variables (ids: channel; ideff, iseff,
* igtot: drain, source and gate terminal currents), not source branch currents, which are
* quantised at large node potentials. gmin 1e-18 S: the default 1e-12 S adds pA.
*
* The gate sweeps up and down in turn (a snake): jumping from Vg = 0.9 V back to -0.1 V sent
* about one operating point in eight at -40 C into gmin and source stepping (seconds each,
* some failing); with the snake none did, in a test over four source voltages.
.include "{{model_card}}"
.options gmin=1e-18

VGN gn 0 0
VSN sn 0 0
VGP 0 gp 0
VSP 0 sp 0
{{devices}}

.control
set wr_singlescale
set appendwrite
set up = 1
option temp={{temp}}
set wr_vecnames
foreach vs {{vs_list}}
  alter VSN dc = $vs
  alter VSP dc = $vs
  if $up = 1
    foreach vg {{vg_list}}
      alter VGN dc = $vg
      alter VGP dc = $vg
      op
      wrdata devices.txt v(gn) v(sn) {{vectors}}
      unset wr_vecnames
      destroy all
    end
    set up = 0
  else
    foreach vg {{vg_list_down}}
      alter VGN dc = $vg
      alter VGP dc = $vg
      op
      wrdata devices.txt v(gn) v(sn) {{vectors}}
      unset wr_vecnames
      destroy all
    end
    set up = 1
  end
end
.endc
.end
