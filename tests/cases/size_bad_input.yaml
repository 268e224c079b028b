# ----------------------------------------------------------------------------
# size_bad_input.yaml  gonlay size integrator inputs that must be refused
# ----------------------------------------------------------------------------
# Each case must exit non-zero, print the message fragment and write nothing.
- name:     zero_sampling_capacitor
  args:     [--cs, "0", --ci, 1p, --fc, 50k, --eps, 1e-3, --itot, 3u]
  message:  "--cs must be positive"

- name:     negative_clock
  args:     [--cs, 1p, --ci, 1p, --fc=-50k, --eps, 1e-3, --itot, 3u]
  message:  "--fc must be positive"

- name:     error_above_one
  args:     [--cs, 1p, --ci, 1p, --fc, 50k, --eps, "2", --itot, 3u]
  message:  "--eps"

- name:     garbled_capacitor
  args:     [--cs, 1q, --ci, 1p, --fc, 50k, --eps, 1e-3, --itot, 3u]
  message:  "--cs: '1q' is not a number"

- name:     current_too_small
  args:     [--cs, 1p, --ci, 1p, --fc, 50k, --eps, 1e-3, --itot, 1u]
  message:  "supply_current"

- name:     missing_design
  args:     [--cs, 1p, --ci, 1p, --fc, 50k, --eps, 1e-3, --itot, 3u, --design, designs/nosuch.yaml]
  message:  "design file designs/nosuch.yaml not found"

- name:     unknown_kit
  args:     [--cs, 1p, --ci, 1p, --fc, 50k, --eps, 1e-3, --itot, 3u]
  env:      {PDK_ROOT: nokit}
  message:  "kit ihp-sg13g2 not found"
