# ------------------------------------------------------------------
# sg13g2.py: IHP SG13G2 kit, not built yet
# ------------------------------------------------------------------

from arolay.kits import KitError

raise KitError("kit 'ihp-sg13g2' is not built yet (listed in signoff/pending)")
