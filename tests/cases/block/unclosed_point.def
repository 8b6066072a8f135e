VERSION 5.8 ;
DESIGN unclosed_point ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1840 4080 ) ;
COMPONENTS 2 ;
    - tap isthmus__tap_1 + FIXED ( 0 0 N ;
END COMPONENTS
