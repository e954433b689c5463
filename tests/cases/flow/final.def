VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN olatap_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 68460 68460 ) ;
ROW ROW_0 unithd 5520 10880 FS DO 125 BY 1 STEP 460 0 ;
