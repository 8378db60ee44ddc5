# Line X alone measured a short tau1

The trim search on line X alone measured tau1 about 0.5 ps shorter than the assembled TDC, because the bench's tap nets had no wire capacitor. Every bench net now carries {cwire}, as the nets inside the cells do.
