# Figures not yet met

| figure | target | measured | cell |
|---|---|---|---|
