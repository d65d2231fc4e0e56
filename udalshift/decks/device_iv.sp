* udal-shift device sweep of @model@, @nfin@ fins, L = @length@, at @temp@ C
.include @models@
.temp @temp@
.option method=gear klu

* drain and gate, at the polarity's sign (@sign@) of the swept magnitudes
vd d 0 0
vg g 0 0
vsh g g_sh DC @gate_shift@
N1 d g_sh 0 0 @model@ L=@length@ nfin=@nfin@

.control
set num_threads=1
save i(vd) v(d) v(g) @n1[gm] @n1[gds]
dc vd @vds_start@ @vds_stop@ @vds_step@ vg @vgs_start@ @vgs_stop@ @vgs_step@

* |Id| into the drain: the drain current leaves vd's + terminal for NMOS and enters it for PMOS
let id = -(@sign@) * i(vd)
let gm = @n1[gm]
let gds = @n1[gds]
let vds = v(d)
let vgs = v(g)

* the grid's ends, then every point with Vds the inner sweep
let points = length(id)
let last = points - 1
let first_vds = vds[0]
let first_vgs = vgs[0]
let last_vds = vds[last]
let last_vgs = vgs[last]
echo "points = $&points"
echo "first_vds = $&first_vds"
echo "first_vgs = $&first_vgs"
echo "last_vds = $&last_vds"
echo "last_vgs = $&last_vgs"
let k = 0
while k < points
  let a = id[k]
  echo "id_$&k = $&a"
  if @with_small_signal@
    let b = gm[k]
    let c = gds[k]
    echo "gm_$&k = $&b"
    echo "gds_$&k = $&c"
  end
  let k = k + 1
end
quit
.endc
.end
