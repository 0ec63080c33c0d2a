# Cases of the march_sim bench. Every case runs on a macro drawn from the linear model at tt,
# 1.62 V, 27 C with its own seed, which also sets the power-up contents. fail_addr and fail_bit
# give the first failing read and its lowest failing bit. Faults are planted in the pin model
# (model/macro.py) and cells are (address, bit).

# GOOD MACRO
[[case]]
name = "good_normal_solid"
seed = 1
test_mode = false
checkerboard = false
fail = false

[[case]]
name = "good_normal_checkerboard"
seed = 2
test_mode = false
checkerboard = true
fail = false

[[case]]
name = "good_test_solid"
seed = 3
test_mode = true
checkerboard = false
fail = false

[[case]]
name = "good_test_checkerboard"
seed = 4
test_mode = true
checkerboard = true
fail = false

# 12 ns is the datasheet's shortest period; SETTLE_CYCLES and WRITE_GAP_CYCLES follow it
[[case]]
name = "good_test_checkerboard_12ns"
seed = 5
test_mode = true
checkerboard = true
period_ns = 12.0
fail = false

# WEAK CELLS
# A weak cell writes in normal mode (50 mV trip) and in neither direction in test mode, so the
# first read of its address after a write that did not take fails.
[[case]]
name = "weak_normal_solid"
seed = 6
test_mode = false
checkerboard = false
weak = [[5, 9]]
fail = false

[[case]]
name = "weak_normal_checkerboard"
seed = 7
test_mode = false
checkerboard = true
weak = [[10, 0]]
fail = false

[[case]]
name = "weak_test_solid"
seed = 8
test_mode = true
checkerboard = false
weak = [[5, 9]]
fail = true
fail_addr = 5
fail_bit = 9

[[case]]
name = "weak_test_checkerboard"
seed = 9
test_mode = true
checkerboard = true
weak = [[10, 0]]
fail = true
fail_addr = 10
fail_bit = 0

# STUCK-AT
# Stuck at 0 under a solid background: {up r0 w1} writes 1 that does not take, and the r1 of
# {up r1 w0} reads 0.
[[case]]
name = "stuck_at_0"
seed = 11
test_mode = false
checkerboard = false
stuck = [{address = 7, bit = 3, value = 0}]
fail = true
fail_addr = 7
fail_bit = 3

[[case]]
name = "stuck_at_1_checkerboard"
seed = 12
test_mode = false
checkerboard = true
stuck = [{address = 0, bit = 15, value = 1}]
fail = true
fail_addr = 0
fail_bit = 15

# TRANSITION
[[case]]
name = "transition_no_rise"
seed = 13
test_mode = false
checkerboard = false
transition = [{address = 13, bit = 6, blocked = "rise"}]
fail = true
fail_addr = 13
fail_bit = 6

[[case]]
name = "transition_no_fall_test_mode"
seed = 14
test_mode = true
checkerboard = true
transition = [{address = 2, bit = 11, blocked = "fall"}]
fail = true
fail_addr = 2
fail_bit = 11

# COUPLING
# The aggressor's rise in {up r0 w1} inverts the victim above it, which that element reads next.
[[case]]
name = "coupling_invert_up"
seed = 15
test_mode = false
checkerboard = false
coupling = [{aggressor = [3, 5], victim = [9, 5], rising = true}]
fail = true
fail_addr = 9
fail_bit = 5

# The aggressor's rise forces 1 into the victim below it. Only {down r0 w1} writes the
# aggressor before it reads the victim at 0, so an element run upwards misses it.
[[case]]
name = "coupling_force_down"
seed = 16
test_mode = false
checkerboard = false
coupling = [{aggressor = [12, 8], victim = [4, 8], rising = true, force = 1}]
fail = true
fail_addr = 4
fail_bit = 8

# The aggressor's fall forces 0 into the victim below it, read by {down r1 w0}.
[[case]]
name = "coupling_force_down_fall"
seed = 17
test_mode = true
checkerboard = false
coupling = [{aggressor = [9, 2], victim = [1, 2], rising = false, force = 0}]
fail = true
fail_addr = 1
fail_bit = 2

# ADDRESS DECODER
# A2 decoded in place of A3: addresses 8 to 11 share rows 0 to 3, and the r0 of address 8 in
# {up r0 w1} reads the 1s written at address 0, every bit wrong.
[[case]]
name = "alias_a2_for_a3"
seed = 18
test_mode = false
checkerboard = false
alias = {bit = 3, source = 2}
fail = true
fail_addr = 8
fail_bit = 0

# A0 ignored: even and odd addresses share a row, so the second write of {w0} leaves the
# inverse checkerboard at address 0.
[[case]]
name = "alias_a0_ignored_checkerboard"
seed = 19
test_mode = false
checkerboard = true
alias = {bit = 0}
fail = true
fail_addr = 0
fail_bit = 0

# READ STABILITY
# A cell with a negative read SNM holding 1 flips on its first r1, in {up r1 w0}.
[[case]]
name = "read_disturb"
seed = 20
test_mode = false
checkerboard = false
cells = [{address = 6, bit = 2, snm_q1 = -0.02}]
fail = true
fail_addr = 6
fail_bit = 2
