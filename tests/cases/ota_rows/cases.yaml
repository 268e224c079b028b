# ----------------------------------------------------------------------------
# cases.yaml  row counts of ota_fc's bias mirror, chosen and refused
# ----------------------------------------------------------------------------
# Each case runs gonlay block ota_fc --from build/ota_fc.spice with the extra
# arguments given, on designs/integrator.yaml or a copy of it edited as given
# (delete or set a key of its ota section, or a missing file). A drawn case
# gives the rows and where they came from, and its GDS must equal make's
# build/block/ota_fc.gds byte for byte. A refused case gives the message
# fragment (and also, a second one), and nothing may be written.

# ---- drawn
- name:     user_line
  args:     []
  rows:     3
  from:     ota.block_rows of
- name:     design_without_block_rows
  args:     []
  delete:   [ota, block_rows]
  rows:     3
  from:     the fewest rows within 3:1
- name:     rows_given
  args:     [--rows, "3"]
  delete:   [ota, block_rows]
  rows:     3
  from:     --rows

# ---- refused
# 258.36 / 81.97 = 3.152, just past 3:1
- name:     rows_1_beyond_3_to_1
  args:     [--rows, "1"]
  message:  "the bias mirror in 1 row (--rows) draws ota_fc at 258.36 x 81.97 um (3.15:1), beyond 3:1"
- name:     design_rows_1_beyond_3_to_1
  args:     []
  set:      [ota, block_rows]
  value:    1
  message:  "draws ota_fc at 258.36 x 81.97 um (3.15:1), beyond 3:1"
  also:     "the bias mirror in 1 row (ota.block_rows of"
- name:     rows_2_refused_by_the_mirror
  args:     [--rows, "2"]
  message:  "mirror row can't be folded: 21 units don't fold into 2 rows of equal length"
- name:     design_rows_2_refused_by_the_mirror
  args:     []
  set:      [ota, block_rows]
  value:    2
  message:  "mirror row can't be folded: 21 units don't fold into 2 rows of equal length"
- name:     rows_0
  args:     [--rows, "0"]
  message:  "--rows must be 1 or more, not 0"
- name:     design_rows_0
  args:     []
  set:      [ota, block_rows]
  value:    0
  message:  "ota.block_rows = 0 must be a whole number of at least 1"
- name:     design_rows_fraction
  args:     []
  set:      [ota, block_rows]
  value:    2.5
  message:  "ota.block_rows = 2.5 must be a whole number of at least 1"
- name:     design_rows_text
  args:     []
  set:      [ota, block_rows]
  value:    three
  message:  "ota.block_rows = 'three' must be a whole number of at least 1"
- name:     design_missing
  args:     []
  missing:  true
  message:  "not found"
