* jleak device sweep: {{title}}
*
* One nmos and one pmos BSIM-CMG device (nfin={{nfin}}, l={{l}}), each with its source at
* ground and its gate, drain and bulk driven by plain voltage sources. For every temperature
* and every Vsb, both are solved at every point of the Vgs x Vds grid (pmos at -Vgs, -Vds).
* At Vsb != 0 a sparser Vds grid is used (the `set vdl` lines below): the body-bias dependence
* is needed at fewer drain biases, and this halves the run time.
*
* Each point is its own operating point (`op`), not a `dc` sweep: a dc sweep continues Newton
* from the previous point and accepts it within abstol (1 pA), which left subthreshold currents
* of a few pA up to 9 % off at -40 C. Per-point `op` agrees with a tight-tolerance reference
* (abstol=1e-15) to 1e-6 on every current above 0.1 pA at Vds > 0. Tightening abstol in a dc
* sweep instead makes it 100x slower or fail (the internal drain/source nodes cannot meet it).
*
* Currents are read at the source (at 0 V), the gate and the bulk; the drain current follows
* from Kirchhoff's law. The branch current of a source whose node sits at a large potential
* is quantised (about 0.2-0.5 pA at 0.7 V with these models), which would swamp the pA-level
* drain current of an off device at low temperature, so the drain source is never read.
*
* Sign of ngspice branch currents: i(V) flows from the + node through the source to the - node.
*   VSx 0 s : i = current into the device source
*   VGx g 0 : i = current out of the device gate
*   VBN 0 b : i = current into the nmos bulk (b = -Vsb)
*   VBP b 0 : i = current out of the pmos bulk (b = +Vsb)
.include "{{model_card}}"
* gmin (default 1e-12 S from every node to ground) would add pA to the currents read at
* driven nodes away from 0 V (the bulk at -Vsb): keep it far below the leakage.
.options gmin=1e-18
* count limits (src/spice/limits.rs): Newton iterations of an operating point, of a DC sweep point and of a time point
{{limit_options}}

VGN gn 0 0
VDN dn 0 0
VBN 0 bn 0
VSN 0 sn 0
NN dn gn sn bn {{nmodel}} l={{l}} nfin={{nfin}}

VGP gp 0 0
VDP dp 0 0
VBP bp 0 0
VSP 0 sp 0
NP dp gp sp bp {{pmodel}} l={{l}} nfin={{nfin}}

.control
* count limits of every analysis (src/spice/limits.rs)
{{limit_control}}
set wr_singlescale
set appendwrite
foreach t {{temps}}
  option temp=$t
  foreach vsb {{vsbs}}
    alter VBN dc=$vsb
    alter VBP dc=$vsb
    if $vsb = 0
      set vdl = ( {{vds_list}} )
    else
      set vdl = ( {{vds_body_list}} )
    end
    set wr_vecnames
    foreach vd $vdl
      alter VDN dc = $vd
      alter VDP dc = -$vd
      foreach vg {{vgs_list}}
        alter VGN dc = $vg
        alter VGP dc = -$vg
        op
        wrdata sweep_{$t}_{$vsb}.txt v(gn) v(dn) v(bn) i(VSN) i(VGN) i(VBN) v(gp) v(dp) v(bp) i(VSP) i(VGP) i(VBP)
        unset wr_vecnames
        destroy all
      end
    end
  end
end
* what ngspice counted (iterations, time points), read by the runner
rusage totiter traniter tranpoints accept rejected
.endc
.end
