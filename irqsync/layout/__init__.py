"""Row canvas for 3.78 um cells, drawn with klayout.db."""
