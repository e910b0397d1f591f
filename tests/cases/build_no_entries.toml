# ------------------------------------------------------------------
# build_no_entries.toml  Sections given as empty arrays
# ------------------------------------------------------------------

mos  = []
pair = []
