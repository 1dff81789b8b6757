VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 50400 ) ;
ROW ROW_0 requal_site 0 0 N DO 125 BY 1 STEP 480 0 ;
ROW ROW_1 requal_site 0 25200 FS DO 125 BY 1 STEP 480 0 ;
VIAS 10 ;
    - via1_8 + VIARULE Via1_GEN_HH + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 2 4  ;
    - via2_8 + VIARULE Via2_GEN_HH + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 2 4  ;
    - via3_8 + VIARULE Via3_GEN_HH + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 2 4  ;
    - via3_6 + VIARULE Via3_GEN_HH + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 2 3  ;
    - via3_5 + VIARULE Via3_GEN_HH + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 1 5  ;
    - via3_4 + VIARULE Via3_GEN_HH + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 1 4  ;
    - via4_8 + VIARULE Via4_GEN_HH + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 2 4  ;
    - via4_1 + VIARULE Via4_GEN_HH + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  ;
    - v1_2 + RECT Metal1 ( -400 -150 ) ( 400 150 ) + RECT Via1 ( -300 -95 ) ( -110 95 ) + RECT Via1 ( 110 -95 ) ( 300 95 ) + RECT Metal2 ( -400 -150 ) ( 400 150 ) ;
    - tv1_4 + RECT Metal5 ( -900 -900 ) ( 900 900 ) + RECT TopVia1 ( -720 -720 ) ( -300 -300 ) + RECT TopVia1 ( 300 -720 ) ( 720 -300 ) + RECT TopVia1 ( -720 300 ) ( -300 720 )
       + RECT TopVia1 ( 300 300 ) ( 720 720 ) + RECT TopMetal1 ( -900 -900 ) ( 900 900 ) ;
END VIAS
COMPONENTS 2 ;
    - f0 t_fill + PLACED ( 0 0 ) N ;
    - u0 t_a + PLACED ( 20000 0 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED Metal1 2400 + SHAPE FOLLOWPIN ( 0 25200 ) ( 60000 25200 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 15000 0 ) ( 15000 50400 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 45000 0 ) ( 45000 50400 )
      NEW Metal1 0 + SHAPE STRIPE ( 15000 25200 ) via1_8
      NEW Metal2 0 + SHAPE STRIPE ( 15000 25200 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 15000 25200 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 15000 25200 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 15000 25200 ) tv1_4
      NEW Metal1 0 + SHAPE STRIPE ( 45000 25200 ) via1_8
      NEW Metal2 0 + SHAPE STRIPE ( 45000 25200 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 45000 25200 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 45000 25200 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 45000 25200 ) tv1_4 ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED Metal1 1200 + SHAPE FOLLOWPIN ( 0 600 ) ( 60000 600 )
      NEW Metal1 1200 + SHAPE FOLLOWPIN ( 0 49800 ) ( 60000 49800 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 5000 0 ) ( 5000 50400 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 30000 0 ) ( 30000 50400 )
      NEW Metal1 0 + SHAPE STRIPE ( 5000 600 ) via1_8
      NEW Metal2 0 + SHAPE STRIPE ( 5000 600 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 5000 600 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 5000 600 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 5000 600 ) tv1_4
      NEW Metal1 0 + SHAPE STRIPE ( 30000 600 ) via1_8
      NEW Metal2 0 + SHAPE STRIPE ( 30000 600 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 30000 600 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 30000 600 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 30000 600 ) tv1_4
      NEW Metal1 0 + SHAPE STRIPE ( 5000 49800 ) via1_8
      NEW Metal2 0 + SHAPE STRIPE ( 5000 49800 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 5000 49800 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 5000 49800 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 5000 49800 ) tv1_4
      NEW Metal1 0 + SHAPE STRIPE ( 30000 49800 ) via1_8
      NEW Metal2 0 + SHAPE STRIPE ( 30000 49800 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 30000 49800 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 30000 49800 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 30000 49800 ) tv1_4 ;
END SPECIALNETS
END DESIGN
