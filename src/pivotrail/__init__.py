"""pivot-rail: TDPL, SABL and asynchronous cells for IHP SG13G2, and the generator that draws them."""
