# creeptune placement-check case (tests/test_mixblock.py): one row mixed once: kit, ours, kit (passes)
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mixrows_once ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 15120 ) ;
ROW ROW_0 CoreSite 2400 3780 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 2400 7560 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_2 ct_site2 2400 3780 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_3 ct_site2 2400 7560 N DO 40 BY 1 STEP 480 0 ;
COMPONENTS 7 ;
    - ff0 sg13g2_dfrbpq_1 + PLACED ( 2400 3780 ) FS ;
    - s1 ct_csinv_x1 + PLACED ( 15840 3780 ) FS ;
    - f0 sg13g2_fill_1 + PLACED ( 18720 3780 ) FS ;
    - i0 sg13g2_inv_1 + PLACED ( 19200 3780 ) FS ;
    - th ct_tieh + PLACED ( 2400 7560 ) N ;
    - tl ct_tiel + PLACED ( 3840 7560 ) N ;
    - f1 sg13g2_fill_2 + PLACED ( 5280 7560 ) N ;
END COMPONENTS
END DESIGN
