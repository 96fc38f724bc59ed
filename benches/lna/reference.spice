* Scale of the reference current, which the rows iref_* set to the ends of its 3% tolerance
.param iref_scale = 1
