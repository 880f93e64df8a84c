"""tesmo: power-gating QA decks and power-gated eFPGA slices for IHP SG13G2."""
