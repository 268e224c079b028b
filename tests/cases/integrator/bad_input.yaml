# ----------------------------------------------------------------------------
# bad_input.yaml  gonlay block integrator inputs that must be refused
# ----------------------------------------------------------------------------
# Each case edits a copy of one input, or names a missing file, and points the
# integrator's option for that input at it. The run must exit non-zero, print
# the message fragment and write nothing. Inputs: sizing (build/size/
# integrator.json), design (designs/integrator.yaml), ota_from (build/
# ota_fc.spice), ota_schematic and core_schematic (cells/), ota_layout and
# core_layout (build/block/). A layout case adds a box to one cell of the copy,
# or gives another block's GDS.

# ---- missing files
- name:     ota_layout_missing
  file:     ota_layout
  missing:  true
  message:  ota_fc's built layout
- name:     core_layout_missing
  file:     core_layout
  missing:  true
  message:  sc_core's built layout
- name:     ota_schematic_missing
  file:     ota_schematic
  missing:  true
  message:  ota_fc's committed schematic
- name:     core_schematic_missing
  file:     core_schematic
  missing:  true
  message:  sc_core's committed schematic
- name:     ota_netlist_missing
  file:     ota_from
  missing:  true
  message:  the OTA's sized netlist

# ---- drawn blocks that differ from the built or committed ones
- name:     ota_layout_leaf_differs
  file:     ota_layout
  box:      {cell: ota_pair, layer: [8, 0], box: [0, 0, 200, 200]}
  message:  differs from the ota_fc drawn here in leaves ota_pair; `make build`
- name:     core_layout_wiring_differs
  file:     core_layout
  box:      {cell: sc_core, layer: [30, 0], box: [0, 0, 300, 300]}
  message:  differs from the sc_core drawn here in its own wiring or the placement of its leaves
- name:     ota_layout_is_another_block
  file:     ota_layout
  other:    build/block/sc_core.gds
  message:  holds no cell ota_fc
- name:     ota_schematic_differs
  file:     ota_schematic
  replace:  ["xb_1 drain_b inn tail vss sg13_lv_nmos w=3.53u", "xb_1 drain_b inn tail vss sg13_lv_nmos w=3.54u"]
  message:  differs from the ota_fc schematic drawn here, first at line
- name:     core_schematic_differs
  file:     core_schematic
  replace:  ["xdummy_0 vss vss cap_cmim", "xdummy_0 vss vss0 cap_cmim"]
  message:  differs from the sc_core schematic drawn here, first at line

# ---- a sizing made for another design
- name:     sizing_of_another_clock
  file:     sizing
  set:      [inputs, fc]
  value:    100000.0
  message:  "was made for another design: its inputs.fc is 100000 and"
- name:     sizing_of_another_bias
  file:     sizing
  set:      [currents_a, ibias]
  value:    5.0e-7
  message:  "its currents_a.ibias is 5e-07 and"
- name:     sizing_of_another_c2
  file:     design
  set:      [capacitors, c2_f]
  value:    2.0e-12
  message:  gives capacitors.c2_f = 2e-12
- name:     sizing_without_an_ota_role
  file:     sizing
  delete:   [devices, load_cascode]
  message:  has no role load_cascode of ota_fc

# ---- ports of either block
- name:     ota_netlist_without_inn
  file:     ota_from
  replace:  [".subckt ota_fc vdd vss ibias inp inn out", ".subckt ota_fc vdd vss ibias inp out"]
  message:  has no port inn (the integrator's vg)
