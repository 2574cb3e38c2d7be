# =============================================================================
# __init__.py          NLDM characteriser of the extracted cells
# =============================================================================


class CharacteriseError(Exception):
    pass
