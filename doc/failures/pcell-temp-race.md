# Two layout builds at once removed each other's PCell modules

The kit's PCell library preprocesses some of its modules while it loads, writes each to a fixed name in the temporary folder (for example via_stack_code_pre.py), imports it and removes it. Two layout builds that load the library at the same moment therefore remove each other's files. It was first seen when two worktrees built their leaves at once. In the CI run of commit 524b0dc the two planted faults that rebuild the layouts, vccs_follower_gate and chop_out_straight, ran side by side, and the first one's build stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'", so the fault check failed without judging the fault.

Fix: layout/devices.py points Python's temporary folder to a folder of its own for each process before it loads the library, and removes it at exit. All ten leaves then built at once without an error, and the polygons and labels of mult_core, dac, ota and chop_out are the same as those built before the change (the GDS files differ only in their time stamps).
