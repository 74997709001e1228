TopMetal1 at the top plate of Cc
================================

The top plate of Cc (net stage) leaves the MIM on a TopMetal1 strap to a stack of TopVia1 and
Via4 to Via2 down to the stage bus. The first cut drew the strap 1.6 um wide and exactly as wide
as the TopVia1 box, which failed TM1.a (TopMetal1 width, 1.64 um) and TV1.d (TopMetal1 enclosure
of TopVia1, 0.42 um). Magic places TopVia1 cuts 0.36 um inside the box, less than the rule.

Fix: the strap and the Metal5 pad under it are 2.2 um wide, 0.3 um wider on each side than the
TopVia1 box.
