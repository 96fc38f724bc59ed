# Sizes files with a bad entry, for a template with the one transistor m1, and the words of the
# error that names the entry

[empty_entry]
sizes = """
[m1]
w = 10.0
l = 0.5
nf = 2

[m9]
"""
error = "entry [m9] holds no sizes"

[key_in_capitals]
sizes = """
[m1]
W = 10.0
l = 0.5
nf = 2
"""
error = "[m1] has no size for ${m1_w} (it has W, l, nf)"

[entry_misspelled]
sizes = """
[m11]
w = 10.0
l = 0.5
nf = 2
"""
error = "no entry [m1] for ${m1_l}, ${m1_nf}, ${m1_w}"

[key_of_another_device]
sizes = """
[m1]
w = 10.0
l = 0.5
nf = 2
wname = "0p69"
"""
error = "sizes no netlist line uses: m1.wname"

[unused_entry]
sizes = """
[m1]
w = 10.0
l = 0.5
nf = 2

[m9]
w = 1.0
"""
error = "sizes no netlist line uses: [m9]"

[two_entries_fill_one_key]
sizes = """
[m1]
w = 10.0
l = 0.5
nf = 2
x_w = 1.0

[m1_x]
w = 1.0
"""
error = "m1.x_w and m1_x.w both fill ${m1_x_w}"
