# A signoff configuration for TH22 retargeted with a table of folded devices, by
#   build/cmake/viaretarget retarget cells/th22/th22.lay cells/th22/th22.cdl --name vr_dh__th22_1 --template dh1 --table TABLE --out build/fold
# with TABLE tests/cases/retarget/fold_output.tsv or fold_chain.tsv, and judged by
#   signoff run tests/cases/retarget/folded.toml --only drc,lvs,abutment,lef
include = "signoff/vr_dh.limits.toml"
name = "fold"

[library]
cells = ["vr_dh__tap_1", "vr_dh__th22_1"]
layout = "build/fold/vr_dh/gds/{cell}.gds"
lef = ["build/fold/vr_dh/lef/{cell}.lef", "lef/vr_dh_site.lef"]
tap = "vr_dh__tap_1"
joined = ["VGND"]

[[cell]]
name = "vr_dh__tap_1"
layout = "build/vr_dh/gds/vr_dh__tap_1.gds"
lef = ["lef/vr_dh__tap_1.lef", "lef/vr_dh_site.lef"]
schematic = "cells/tap/tap.cdl"
verilog = "cells/tap/vr_dh__tap_1.v"

[[cell]]
name = "vr_dh__th22_1"
schematic = "build/fold/vr_dh/cdl/vr_dh__th22_1.cdl"
verilog = "build/fold/vr_dh/verilog/vr_dh__th22_1.v"

[spice]
init = ["set num_threads=1"]
