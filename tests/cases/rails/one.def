VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 25200 ) ;
ROW ROW_0 requal_site 0 0 N DO 125 BY 1 STEP 480 0 ;
TRACKS X 240 DO 125 STEP 480 LAYER Metal2 ;
TRACKS Y 210 DO 60 STEP 420 LAYER Metal1 ;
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
    - u0 t_b + PLACED ( 0 0 ) N ;
    - u1 t_a + PLACED ( 50000 0 ) N ;
END COMPONENTS
PINS 2 ;
    - VCC + NET VCC + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER TopMetal1 ( -1000 -1000 ) ( 1000 1000 )
        + FIXED ( 15000 24000 ) N ;
    - VEE + NET VEE + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER TopMetal1 ( -1000 -1000 ) ( 1000 1000 )
        + FIXED ( 45000 1000 ) N ;
END PINS
SPECIALNETS 2 ;
    - VCC ( PIN VCC ) ( * VCC ) + USE POWER
      + ROUTED Metal1 2400 + SHAPE FOLLOWPIN ( 0 25200 ) ( 60000 25200 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 15000 0 ) ( 15000 25200 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 30000 0 ) ( 30000 25200 )
      NEW Metal1 0 + SHAPE STRIPE ( 15000 25200 ) via1_8
      NEW Metal2 0 + SHAPE STRIPE ( 15000 25200 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 15000 25200 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 15000 25200 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 15000 24300 ) tv1_4 DO 1 BY 2 STEP 0 1800
      NEW Metal1 0 + SHAPE STRIPE ( 29600 24850 ) v1_2 DO 2 BY 2 STEP 800 700
      NEW Metal2 0 + SHAPE STRIPE ( 30000 25200 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 30000 25200 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 30000 25200 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 30000 24300 ) tv1_4 DO 1 BY 2 STEP 0 1800 ;
    - VEE ( PIN VEE ) ( * VEE ) + USE GROUND
      + ROUTED Metal1 2400 + SHAPE FOLLOWPIN ( 0 0 ) ( 60000 0 )
      NEW TopMetal1 2000 + SHAPE STRIPE ( 45000 0 ) ( 45000 25200 )
      NEW Metal1 0 + SHAPE STRIPE ( 45000 0 ) via1_8
      NEW Metal2 0 + SHAPE STRIPE ( 45000 0 ) via2_8
      NEW Metal3 0 + SHAPE STRIPE ( 45000 0 ) via3_8
      NEW Metal4 0 + SHAPE STRIPE ( 45000 0 ) via4_8
      NEW Metal5 0 + SHAPE STRIPE ( 45000 -900 ) tv1_4 DO 1 BY 2 STEP 0 1800 ;
END SPECIALNETS
NETS 1 ;
    - n1 ( u0 A ) ( u1 A ) + USE SIGNAL ;
END NETS
END DESIGN
