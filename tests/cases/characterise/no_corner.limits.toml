# =============================================================================
# no_corner.limits.toml          limits file without corners
# =============================================================================

kind = "cells"
kit  = "ihp-sg13g2"
