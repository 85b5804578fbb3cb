Uniform device of equal gm and gds to the input pair's composite
.lib cornerMOSlv.lib mos_tt
.temp 27

* Take the bias point, the task and the lengths from the run folder's job file, which
* uniform_equivalent.py writes. It sets the parameters vsource, vdrain, idq, vgtop, leq, wfinger
* and fingers, and in a control block of its own the variables task, parts and lengths.
.include job.inc
.csparam vsource={vsource}
.csparam vdrain={vdrain}
.csparam idq={idq}
.csparam vgtop={vgtop}

* share source and drain
vs s 0 {vsource}
vd d 0 {vdrain}

* composite of the input pair, as in cells/ota.spice
vgc gc 0 dc {vdrain} ac 0
vsensec d dc 0
xsrc xc gc s 0 sg13_lv_nmos w=132u l=0.15u ng=15
xdrn dc gc xc 0 sg13_lv_nmos w=1584u l=0.15u ng=180

* slice of the uniform device
* Simulate at most about a hundred fingers and scale by the finger count. The model's channel
* current is exactly proportional to the finger count at equal finger width, and devices of
* thousands of fingers stall ngspice's DC sweeps in gmin stepping.
vgu gu 0 dc {vdrain} ac 0
vsenseu d du 0
xeq du gu s 0 sg13_lv_nmos w={wfinger*fingers} l={leq} ng={fingers}

* source unit alone, the transit time unit of eqn. (5)
vgs gs 0 dc {vdrain} ac 0
vsenses d ds 0
xunit ds gs s 0 sg13_lv_nmos w=132u l=0.15u ng=15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vdrain_value = vdrain
let vsource_value = vsource
let vgtop_value = vgtop
let idq_value = idq
let vdtop_value = vdrain + 0.05
let frequency = 1e6

strcmp is_grid $task grid
strcmp is_measure $task measure
if $is_grid <> 0 & $is_measure <> 0
  echo "ERROR: unknown task $task"
  quit 1
end

* measure each part at the target current
if $is_measure = 0
  foreach part $parts
    set vg_text = 0 vgs_text = "" ids_text = "" vx_text = "" gm_text = "" cgg_text = ""
    set gds_text = "" gmu_text = "" cggu_text = ""

    * find the gate voltage for the target current
    dc vg$part $&vsource_value $&vgtop_value 1m
    meas dc vg_found when i(vsense$part)=$&idq_value
    let vgs_value = vg_found - vsource_value
    set vgs_text = "$&vgs_value"
    set vg_text = "$&vg_found"
    destroy all

    * read the operating point
    alter vg$part dc=$vg_text
    alter vgs dc=$vg_text
    op
    let ids_value = i(vsense$part)
    let vx_value = v(xc) - v(s)
    set ids_text = "$&ids_value"
    set vx_text = "$&vx_value"
    destroy all

    * gm and Cgg from the gate
    alter vg$part acmag=1
    ac lin 1 $&frequency $&frequency
    let gm_value = real(i(vsense$part))
    let cgg_value = abs(imag(i(vg$part)))/(2*pi*frequency)
    set gm_text = "$&gm_value"
    set cgg_text = "$&cgg_value"
    destroy all
    alter vg$part acmag=0

    * gm and Cgg of the source unit at the same gate voltage
    alter vgs acmag=1
    ac lin 1 $&frequency $&frequency
    let gmu_value = real(i(vsenses))
    let cggu_value = abs(imag(i(vgs)))/(2*pi*frequency)
    set gmu_text = "$&gmu_value"
    set cggu_text = "$&cggu_value"
    destroy all
    alter vgs acmag=0

    * gds from the drain
    alter vd acmag=1
    ac lin 1 1k 1k
    let gds_value = real(i(vsense$part))
    set gds_text = "$&gds_value"
    destroy all
    alter vd acmag=0

    * write the output characteristic at this gate voltage, a little past the operating point
    dc vd $&vsource_value $&vdtop_value 1m
    let vds_sweep = v(d) - v(s)
    let ids_sweep = i(vsense$part)
    wrdata output_{$part}.txt vds_sweep ids_sweep
    destroy all
    alter vd dc=$&vdrain_value

    echo "row part=$part vgs=$vgs_text ids=$ids_text vx=$vx_text gm=$gm_text cgg=$cgg_text gds=$gds_text gmu=$gmu_text cggu=$cggu_text"
  end
end

* sweep the slice's gate at each length
* Save the model's own gm and gds, which equal the AC figures at every point of the sweep.
if $is_grid = 0
  set appendwrite
  foreach length $lengths
    alterparam leq=$length
    reset
    save v(gu) v(s) i(vsenseu) @n.xeq.nsg13_lv_nmos[gm] @n.xeq.nsg13_lv_nmos[gds]
    dc vgu $&vsource_value $&vgtop_value 1m
    let length_column = 0*i(vsenseu) + $length
    let vgs_sweep = v(gu) - v(s)
    let ids_sweep = i(vsenseu)
    let gm_sweep = @n.xeq.nsg13_lv_nmos[gm]
    let gds_sweep = @n.xeq.nsg13_lv_nmos[gds]
    wrdata grid.txt length_column vgs_sweep ids_sweep gm_sweep gds_sweep
    destroy all
  end
  echo "grid done"
end
.endc
.end
