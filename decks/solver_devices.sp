* jleak solver device tables: {{title}}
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
foreach t {{temps}}
  option temp=$t
  set wr_vecnames
  foreach vs {{vs_list}}
    alter VSN dc = $vs
    alter VSP dc = $vs
    foreach vg {{vg_list}}
      alter VGN dc = $vg
      alter VGP dc = $vg
      op
      wrdata devices_{$t}.txt v(gn) v(sn) {{vectors}}
      unset wr_vecnames
      destroy all
    end
  end
end
.endc
.end
