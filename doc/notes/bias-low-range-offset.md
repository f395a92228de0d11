# Low range misses 6% with mismatch at the hot corners

The DC trim runs with 20 mismatch samples (make trim-mismatch, commit f29deea) met 6% at tt (4.48% worst of 160) but missed at ss_85c (7.50%, 8 of 160 over) and at ff_85c (6.05%, 1 over). Every value over 6% was in the low range, and the high range stayed under 4.0% at all three corners.

The low range takes 10 of the 18 PMOS units of the high-range ibias. The eight-unit PA mirror sits about 107 mV under the pair in VBE, a drop that does not halve with the current, so the ratio that halves the tail depends on the rsil sheet resistance and on temperature. It is exact at tt (-0.32%), but the runs without mismatch leave the low range +2.99% off at ss_85c and -3.02% at ff_85c once the high range is trimmed. With about 1.5% of random error at one sigma on top, 20 samples reach 6%.

The fix the architecture names is not built: the low range's share above half of the high-range ibias would come from a PTAT current over rsil, which falls with wcs rsil and rises with bcs as the offset requires. A smaller N would cut the offset (about 2% for N = 4) but adds mismatch in both ranges.
