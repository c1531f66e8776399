# creeptune placement-check case (tests/test_mixblock.py): kit cells and ours in separate rows: no row mixes them (rejected)
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mixrows_none ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 15120 ) ;
ROW ROW_0 CoreSite 2400 3780 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 2400 7560 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_2 ct_site2 2400 3780 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_3 ct_site2 2400 7560 N DO 40 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - ff0 sg13g2_dfrbpq_1 + PLACED ( 2400 3780 ) FS ;
    - i0 sg13g2_inv_1 + PLACED ( 15840 3780 ) FS ;
    - f0 sg13g2_fill_2 + PLACED ( 16800 3780 ) FS ;
    - s1 ct_csinv_x1 + PLACED ( 2400 7560 ) N ;
    - f1 sg13g2_fill_1 + PLACED ( 5280 7560 ) N ;
    - th ct_tieh + PLACED ( 5760 7560 ) N ;
END COMPONENTS
END DESIGN
