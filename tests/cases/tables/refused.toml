# Tables that must be refused, each made from a committed table. "set" replaces arrays of it,
# "lengths" repeats its data at those lengths, and "name" is the file it is written under.

[[load]]
case = "the nfet table under the pfet's name"
name = "pfet_01v8_lvt_tt_27.npz"
refused = "holds nfet_01v8_lvt at tt, 27 C .* not what its name says"

[[load]]
case = "another corner's name"
name = "nfet_01v8_lvt_ss_27.npz"
refused = "not what its name says"

[[load]]
case = "another temperature's name"
name = "nfet_01v8_lvt_tt_m40.npz"
refused = "not what its name says"

[[load]]
case = "a name that is no table's"
name = "nfet_01v8_lvt.npz"
refused = "not what its name says"

[[load]]
case = "a device that has no table"
set = { device = "nfet_01v8" }
refused = "holds unknown device 'nfet_01v8'"

[[load]]
case = "a corner that is none of the kit's"
set = { corner = "slow" }
refused = "holds nfet_01v8_lvt at slow, 27 C, which is no table of the standard sweep"

[[load]]
case = "a temperature between whole degrees"
set = { temperature = 27.5 }
refused = "at tt, 27.5 C, which is no table of the standard sweep"

[[load]]
case = "a kelvin just past the temperature's"
set = { kelvin = 300.150002 }
refused = "kelvin is 300.150002, not 27 C"

[[load]]
case = "a kit of two values"
set = { kit = ["sky130A", "sky130A"] }
refused = "kit is not a single value"

[[load]]
case = "another kit"
set = { kit = "nokit" }
refused = "swept in kit 'nokit', not 'sky130A'"

[[load]]
case = "a width just past the sweep's"
set = { width_um = 10.00001 }
refused = "width_um is 10.00001, the standard sweep's is 10"

[[load]]
case = "a narrower width"
set = { width_um = 5.0 }
refused = "width_um is 5, the standard sweep's is 10"

[[load]]
case = "a width that is no number"
set = { width_um = "10" }
refused = "width_um is '10', not a number"

[[load]]
case = "one finger more"
set = { fingers = 3 }
refused = "fingers is 3, the standard sweep's is 2"

[[load]]
case = "one finger fewer"
set = { fingers = 1 }
refused = "fingers is 1, the standard sweep's is 2"

[[load]]
case = "a temperature that is no number"
set = { temperature = "27" }
refused = "temperature is '27', not a number"

[[load]]
case = "a bulk axis of another sweep"
set = { vsb = [0.0, 0.2, 0.4, 0.5] }
refused = "axis vsb is not the standard sweep's"

[[load]]
case = "a bulk axis of strings"
set = { vsb = ["0", "0.2", "0.4", "0.6"] }
refused = "axis vsb holds <U3 values, not numbers"

[[load]]
case = "a bulk axis of words"
set = { vsb = ["zero", "low", "mid", "high"] }
refused = "axis vsb holds <U4 values, not numbers"

[[load]]
case = "NaN in the bulk axis"
set = { vsb = [0.0, nan, 0.4, 0.6] }
refused = "axis vsb holds a value that is not finite"

[[load]]
case = "NaN as the length"
set = { l = [nan] }
refused = "axis l holds a value that is not finite"

[[load]]
case = "a length of a string"
set = { l = ["0.5"] }
refused = "axis l holds <U3 values, not numbers"

[[load]]
case = "a length past the standard axis"
set = { l = [4.001] }
refused = "axis l runs from 4.001 to 4.001 um, outside the standard 0.15 to 4 um"

# A table may hold a part of the length axis, but is never read across a length that it lacks.

[[lookup]]
case = "the two ends of the axis alone"
lengths = [0.15, 4.0]
at = { gm_id = 12.0, l = 1.0, vds = 0.6, vsb = 0.0 }
refused = "holds no length between 0.15 and 4 um, where the standard axis has 0.18, 0.25, .*, 3 um"

[[lookup]]
case = "just past a length that the table holds, with its neighbour missing"
lengths = [0.35, 0.5, 1.0]
at = { gm_id = 12.0, l = 0.500001, vds = 0.6, vsb = 0.0 }
refused = "holds no length between 0.5 and 1 um, where the standard axis has 0.75 um"

[[lookup]]
case = "just short of a length that the table holds, with its neighbour missing"
lengths = [0.35, 0.5, 1.0]
at = { gm_id = 12.0, l = 0.999999, vds = 0.6, vsb = 0.0 }
refused = "holds no length between 0.5 and 1 um"

# Tables that would leave a panel of the plots empty

[[plot]]
case = "gm/ID all NaN"
nan = "gm_id"
refused = "gm_id has no finite positive value to plot"

[[plot]]
case = "ID/W all NaN"
nan = "id_w"
refused = "id_w has no finite positive value to plot"

[[plot]]
case = "fT all NaN"
nan = "ft"
refused = "ft has no finite positive value to plot"

[[plot]]
case = "gds/ID all NaN"
nan = "gds_id"
refused = "gds_id has no finite positive value to plot"
