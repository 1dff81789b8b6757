VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN metal2 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 25200 ) ;
ROW ROW_0 requal_site 0 0 N DO 125 BY 1 STEP 480 0 ;
VIAS 9 ;
    - via1_8 + VIARULE Via1_GEN_HH + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 2 4  ;
    - via2_8 + VIARULE Via2_GEN_HH + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 2 4  ;
    - via3_8 + VIARULE Via3_GEN_HH + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 2 4  ;
    - via4_8 + VIARULE Via4_GEN_HH + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 5  + ROWCOL 2 4  ;
    - tv1_4 + RECT Metal5 ( -900 -900 ) ( 900 900 ) + RECT TopVia1 ( -720 -720 ) ( -300 -300 ) + RECT TopVia1 ( 300 -720 ) ( 720 -300 ) + RECT TopVia1 ( -720 300 ) ( -300 720 )
       + RECT TopVia1 ( 300 300 ) ( 720 720 ) + RECT TopMetal1 ( -900 -900 ) ( 900 900 ) ;
    - via1_rail + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 290 290  + ENCLOSURE 50 145 5 145  + ROWCOL 5 124  ;
    - via2_15 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 290 290  + ENCLOSURE 5 145 50 5  + ROWCOL 5 3  ;
    - via3_15 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 5 175 50  + ROWCOL 5 3  ;
    - via4_15 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 175 50 50 145  + ROWCOL 5 3  ;
END VIAS
COMPONENTS 2 ;
    - u0 t_b + PLACED ( 0 0 ) N ;
    - u1 t_a + PLACED ( 50000 0 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED Metal5 2400 + SHAPE STRIPE ( 0 25200 ) ( 60000 25200 )
      NEW Metal4 1500 + SHAPE STRIPE ( 15000 24000 ) ( 15000 26400 )
      NEW Metal4 1500 + SHAPE STRIPE ( 30000 24000 ) ( 30000 26400 )
      NEW Metal2 2400 + SHAPE FOLLOWPIN ( 0 25200 ) ( 60000 25200 )
      NEW Metal1 2400 + SHAPE FOLLOWPIN ( 0 25200 ) ( 60000 25200 )
      NEW Metal4 0 + SHAPE STRIPE ( 15000 25200 ) via4_15
      NEW Metal4 0 + SHAPE STRIPE ( 30000 25200 ) via4_15
      NEW Metal3 0 + SHAPE STRIPE ( 15000 25200 ) via3_15
      NEW Metal2 0 + SHAPE STRIPE ( 15000 25200 ) via2_15
      NEW Metal3 0 + SHAPE STRIPE ( 30000 25200 ) via3_15
      NEW Metal2 0 + SHAPE STRIPE ( 30000 25200 ) via2_15
      NEW Metal1 0 + SHAPE FOLLOWPIN ( 30000 25200 ) via1_rail ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED Metal1 2400 + SHAPE FOLLOWPIN ( 0 0 ) ( 60000 0 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 45000 0 ) ( 45000 25200 )
      NEW Metal1 0 + SHAPE STRIPE ( 45000 0 ) via1_8
      NEW Metal2 0 + SHAPE STRIPE ( 45000 0 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 45000 0 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 45000 0 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 45000 -900 ) tv1_4 DO 1 BY 2 STEP 0 1800 ;
END SPECIALNETS
END DESIGN
