# A made-up maximal deck in the kit's style.
xlayer.width(0.25.um).output("X.a", "Min. X width = 0.25")
xlayer.with_bbox_max(4.0.um).output("X.b", "Max. X width = 4.00")
xlayer.space(0.30.um).output("X.c", "Min. X space = 0.30")
xlayer.area(0.5.um).output("X.e", "Min. X area (µm²) = 0.50")
xlayer.not(cont).output("X.f", "X must be covered with Metal1")
