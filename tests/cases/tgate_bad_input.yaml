# ----------------------------------------------------------------------------
# tgate_bad_input.yaml  gonlay prim tgate inputs that must be refused
# ----------------------------------------------------------------------------
# Each case must exit non-zero, print the message fragment and write nothing.
# The sizing file is tests/cases/tgate/sizing.json unless the case names one.

# ---- width ratio
- name:     zero_ratio
  args:     [--w-ratio, "0"]
  message:  --w-ratio must be a positive number, not 0

- name:     negative_ratio
  args:     [--w-ratio, "-2"]
  message:  --w-ratio must be a positive number, not -2

- name:     ratio_not_a_number
  args:     [--w-ratio, nan]
  message:  --w-ratio must be a positive number, not nan

- name:     ratio_pmos_below_kit
  args:     [--w-ratio, "0.1"]
  message:  PMOS width of 0.1 um is below the kit's minimum of 0.15 um

- name:     ratio_rounds_pmos_away
  args:     [--w-ratio, "0.005"]
  message:  PMOS width

- name:     ratio_on_nmos_only_gate
  args:     [--position, s3, --w-ratio, "3.5"]
  message:  position s3 is an NMOS-only gate

# ---- width
- name:     width_below_kit
  args:     [--w, "0.1"]
  message:  NMOS width of 0.1 um is below the kit's minimum of 0.15 um

- name:     width_just_below_kit
  args:     [--w, "0.14"]
  message:  NMOS width of 0.14 um is below the kit's minimum of 0.15 um

- name:     zero_width
  args:     [--w, "0"]
  message:  --w must be positive and finite, not 0 um

- name:     negative_width
  args:     [--w, "-1"]
  message:  --w must be positive and finite, not -1 um

- name:     infinite_width
  args:     [--w, inf]
  message:  --w must be

- name:     width_off_grid
  args:     [--w, "1.015"]
  message:  NMOS width of 1.015 um must be a multiple of 10 nm

- name:     dummy_too_narrow_to_route
  args:     [--w, "0.5", --half-dummies]
  message:  finger width 250 nm is below the 260 nm that the row's routing needs

- name:     switch_too_narrow_to_route
  args:     [--w, "0.2"]
  message:  finger width 200 nm is below the 260 nm that the row's routing needs

# The kit's PCell draws no device narrower than 0.3 um. With half-width dummies
# 0.58 um is the widest switch refused and 0.6 um the narrowest drawn, and
# without them 0.28 um and 0.3 um.
- name:     dummy_widened_by_pcell
  args:     [--w, "0.58", --half-dummies]
  message:  not one box of height 290 at y = 0

- name:     switch_widened_by_pcell
  args:     [--w, "0.28"]
  message:  not one box of height 280 at y = 0

# ---- length
- name:     zero_length
  args:     [--l, "0"]
  message:  --l must be positive and finite, not 0 um

- name:     negative_length
  args:     [--l, "-0.13"]
  message:  --l must be positive and finite, not -0.13 um

- name:     length_below_kit
  args:     [--l, "0.12"]
  message:  gate length of 0.12 um is below the kit's minimum of 0.13 um

- name:     length_just_below_kit
  args:     [--l, "0.125"]
  message:  gate length of 0.125 um is below the kit's minimum of 0.13 um

- name:     length_off_grid
  args:     [--l, "0.1301"]
  message:  gate length of 0.1301 um must be a multiple of 5 nm

- name:     infinite_length
  args:     [--l, inf]
  message:  --l must be

# ---- position
- name:     unknown_position
  args:     [--position, s5]
  message:  "switch position 's5' is not one of the integrator's"

- name:     position_in_capitals
  args:     [--position, S1]
  message:  "switch position 'S1' is not one of the integrator's"

# ---- sizing file
- name:     missing_sizing
  args:     [--half-dummies]
  sizing:   tests/cases/tgate/no_such_sizing.json
  message:  run `gonlay size integrator` first

- name:     sizing_not_json
  args:     [--half-dummies]
  sizing:   tests/cases/tgate/sizing_garbled.json
  message:  is not JSON

- name:     sizing_without_wn
  args:     [--half-dummies]
  sizing:   tests/cases/tgate/sizing_no_wn.json
  message:  has no key devices.switches.s1.wn_um

- name:     sizing_without_wp
  args:     [--half-dummies]
  sizing:   tests/cases/tgate/sizing_no_wp.json
  message:  has no key devices.switches.s1.wp_um

- name:     sizing_wp_as_text
  args:     [--half-dummies]
  sizing:   tests/cases/tgate/sizing_wp_text.json
  message:  devices.switches.s1.wp_um

# ---- kit
- name:     unknown_kit
  args:     [--half-dummies]
  env:      {PDK_ROOT: nokit}
  message:  kit ihp-sg13g2 not found
