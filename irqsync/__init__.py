"""irqsync-macro: metastability-hardened synchroniser cells for IHP SG13G2."""
