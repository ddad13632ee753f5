read_liberty $::env(LIBERTY)
