# =============================================================================
# __init__.py          SEU testbench and study of the storage cells
# =============================================================================

from iterchain.characterise import CharacteriseError


class SeuError(CharacteriseError):
    pass
