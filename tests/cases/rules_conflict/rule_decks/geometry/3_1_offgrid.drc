# A made-up offgrid table in the kit's style.
    GRID = 5.nm
