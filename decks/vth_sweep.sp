* Yaps threshold-check deck: {{title}}
* One device of one kind and size, wrapped in subckt yaps_dev and placed as
* xdut, so its flattened name is the one characterisation alters. For each
* temperature, requested shift and |V_DS| the deck sweeps |V_GS| and prints, per
* sweep point, |V_GS|, |I_D| and BSIM4's own vth and vgsteff.
{{models}}
{{wrapper_subckt}}
.option {{options}}

vd d 0 0
vg g 0 0
xdut d g 0 0 yaps_dev

.control
set numdgt=12
* One thread per deck: the runner parallelises over decks, and BSIM4's OpenMP
* threads spin-waiting for a busy core made a 2-core run many times slower.
set num_threads=1
save all @{{device}}[vth] @{{device}}[vgsteff]
* foreach, not compose: ngspice's compose of a single value gives a vector
* that $& prints as nothing, which left a one-temperature run at 25 C.
let pt = 0
foreach tc {{temps}}
  option temp = $tc
  let is = 0
  while is < {{shift_count}}
{{apply_shift}}
    foreach vdsabs {{vds_list}}
      let vds = {{polarity}} * $vdsabs
      alter vd dc = vds
      dc vg 0 {{vg_stop}} {{vg_step}}
      let yaps_vgs = abs(v(g))
      let yaps_id = abs(i(vd))
      let yaps_vth = abs(@{{device}}[vth])
      let yaps_veff = @{{device}}[vgsteff]
      let np = length(yaps_vgs)
      let k = 0
      while k < np
        echo "@yaps-point $&pt"
        let vgs = yaps_vgs[k]
        let id = yaps_id[k]
        let vth = yaps_vth[k]
        let veff = yaps_veff[k]
        print vgs id vth veff
        let k = k + 1
        let pt = pt + 1
      end
      destroy all
    end
{{remove_shift}}
    let is = is + 1
  end
end
echo "@yaps-end"
.endc
.end
