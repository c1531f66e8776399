# creeptune placement-check case (tests/test_mixblock.py): ours then kit's in one row, a kit fill between two of ours: not interleaved (rejected)
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mixrows_adjacent ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 15120 ) ;
ROW ROW_0 CoreSite 2400 3780 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 2400 7560 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_2 ct_site2 2400 3780 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_3 ct_site2 2400 7560 N DO 40 BY 1 STEP 480 0 ;
COMPONENTS 7 ;
    - s1 ct_csinv_x1 + PLACED ( 2400 3780 ) FS ;
    - f0 sg13g2_fill_1 + PLACED ( 5280 3780 ) FS ;
    - s2 ct_csinv_x2 + PLACED ( 5760 3780 ) FS ;
    - i0 sg13g2_inv_1 + PLACED ( 11040 3780 ) FS ;
    - n1 sg13g2_nand2_1 + PLACED ( 12000 3780 ) FS ;
    - ff0 sg13g2_dfrbpq_1 + PLACED ( 2400 7560 ) N ;
    - f1 sg13g2_fill_2 + PLACED ( 15840 7560 ) N ;
END COMPONENTS
END DESIGN
