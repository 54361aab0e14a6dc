* abtrack drive ratio deck
*
* Gives the mapper's drive ratios, the saturation on-current per micron of each
* abtrack_hd device at 1.80 V over that of its g5v0d10v5 replacement at 3.30 V,
* both at tt and 25 C with Vgs = Vds = supply. It prints nfet_ratio and
* pfet_ratio, source current over target current.
*
* The deck names no model path. It includes models.spice from the folder it
* runs in, a header of one line that the caller writes and that loads the tt
* section of the kit's combined library, for example
*     .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt, with $PDK_ROOT spelled out
* Copy the deck into a scratch folder, write the header and a .spiceinit with
* set ngbehavior=hsa, set num_threads=1 and set ng_nomodcheck beside it, as the
* kit's spinit asks, and run ngspice -b drive_ratio.sp in that folder.

.include models.spice
.temp 25

.param source_supply=1.80
.param target_supply=3.30

* Source nfet
vd_source_n d_source_n 0 {source_supply}
vg_source_n g_source_n 0 {source_supply}
xsource_n d_source_n g_source_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* Source pfet
vs_source_p s_source_p 0 {source_supply}
xsource_p 0 0 s_source_p s_source_p sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* Target nfet
vd_target_n d_target_n 0 {target_supply}
vg_target_n g_target_n 0 {target_supply}
xtarget_n d_target_n g_target_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* Target pfet
vs_target_p s_target_p 0 {target_supply}
xtarget_p 0 0 s_target_p s_target_p sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

.control
op

* Take each drain current in uA, which is per micron at W = 1
let source_nfet_ua = 1e6 * abs(i(vd_source_n))
let source_pfet_ua = 1e6 * abs(i(vs_source_p))
let target_nfet_ua = 1e6 * abs(i(vd_target_n))
let target_pfet_ua = 1e6 * abs(i(vs_target_p))
print source_nfet_ua source_pfet_ua target_nfet_ua target_pfet_ua

* Divide source by target
let nfet_ratio = source_nfet_ua / target_nfet_ua
let pfet_ratio = source_pfet_ua / target_pfet_ua
print nfet_ratio
print pfet_ratio
quit
.endc
.end
