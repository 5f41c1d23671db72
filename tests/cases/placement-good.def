VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN probe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 2 ;
    - u_gate pvr_probe_1 + PLACED ( 4800 3780 ) N ;
    - u_kit sg13g2_inv_1 + PLACED ( 9600 3780 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 1800 7560 ) ( 18000 7560 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1800 15120 ) ( 18000 15120 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 1800 3780 ) ( 18000 3780 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1800 11340 ) ( 18000 * ) ;
END SPECIALNETS
NETS 2 ;
    - t ( u_gate Y ) ( u_kit A ) + USE SIGNAL
      + ROUTED Metal2 ( 5280 6720 ) ( * 8400 )
      NEW Metal3 ( 5280 8400 ) ( 9840 * ) ( * 9240 )
      NEW Metal2 ( 5280 8400 ) RECT ( -100 0 100 570 ) ;
    - t_n ( u_gate Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 6240 6720 ) ( * 7140 ) ;
END NETS
END DESIGN
