# Every cell, fault, view and own check that the architecture names. A cell
# is built once a signoff configuration gives it a layout, a fault once a
# configuration has a [[fault]] of that name, and a view or check once its
# file exists. signoff/pending must list exactly the parts not built.

[[part]]
row = "unbuilt:cell:opamp"
cell = "opamp"

[[part]]
row = "unbuilt:cell:opamp_m6"
cell = "opamp_m6"

[[part]]
row = "unbuilt:cell:opamp_rc"
cell = "opamp_rc"

[[part]]
row = "unbuilt:cell:opamp_cc"
cell = "opamp_cc"

[[part]]
row = "unbuilt:cell:opamp_pair"
cell = "opamp_pair"

[[part]]
row = "unbuilt:cell:opamp_load"
cell = "opamp_load"

[[part]]
row = "unbuilt:cell:opamp_bias"
cell = "opamp_bias"

[[part]]
row = "unbuilt:cell:sampler"
cell = "sampler"

[[part]]
row = "unbuilt:cell:opamp_compact"
cell = "opamp_compact"

[[part]]
row = "unbuilt:cell:symmetric_ota"
cell = "symmetric_ota"

[[part]]
row = "unbuilt:cell:folded_cascode"
cell = "folded_cascode"

[[part]]
row = "unbuilt:cell:sample_hold"
cell = "sample_hold"

[[part]]
row = "unbuilt:fault:halve_m6_offset"
fault = "halve_m6_offset"

[[part]]
row = "unbuilt:fault:halve_m6_phase"
fault = "halve_m6_phase"

[[part]]
row = "unbuilt:fault:halve_m6_sizing"
fault = "halve_m6_sizing"

[[part]]
row = "unbuilt:fault:delete_rc"
fault = "delete_rc"

[[part]]
row = "unbuilt:fault:swap_fingers"
fault = "swap_fingers"

[[part]]
row = "unbuilt:fault:move_fingers"
fault = "move_fingers"

[[part]]
row = "unbuilt:fault:open_ring"
fault = "open_ring"

[[part]]
row = "unbuilt:fault:netlist_drift"
fault = "netlist_drift"

[[part]]
row = "unbuilt:view:opamp_lef"
path = "lef/opamp.lef"

[[part]]
row = "unbuilt:view:opamp_symbol"
path = "blocks/opamp/opamp.sym"

[[part]]
row = "unbuilt:view:opamp_veriloga"
path = "blocks/opamp/opamp.va"

[[part]]
row = "unbuilt:view:opamp_datasheet"
path = "doc/make_datasheet.py"

[[part]]
row = "unbuilt:view:sampler_lef"
path = "lef/sampler.lef"

[[part]]
row = "unbuilt:view:sampler_symbol"
path = "blocks/sampler/sampler.sym"

[[part]]
row = "unbuilt:view:sampler_veriloga"
path = "blocks/sampler/sampler.va"

[[part]]
row = "unbuilt:check:rings"
path = "spurtile/checks/rings.py"

[[part]]
row = "unbuilt:check:latchup"
path = "spurtile/checks/latchup.py"

[[part]]
row = "unbuilt:check:wide_metal"
path = "spurtile/checks/wide_metal.py"

[[part]]
row = "unbuilt:check:patterns"
path = "spurtile/checks/patterns.py"

[[part]]
row = "unbuilt:check:readback"
path = "spurtile/checks/readback.py"

[[part]]
row = "unbuilt:check:klayout_lvs"
path = "spurtile/checks/klayout_lvs.py"

[[part]]
row = "unbuilt:check:offset_rule"
path = "spurtile/checks/offset_rule.py"

[[part]]
row = "unbuilt:check:crossings"
path = "doc/crossings.rst"
