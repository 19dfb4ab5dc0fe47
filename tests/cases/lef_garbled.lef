VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CellKind STRING ;
END PROPERTYDEFINITIONS

SITE unit
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unit

MACRO good_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.4 0.4 ;
    END
  END A
END good_1

MACRO garbled_number_1
  CLASS CORE ;
  SIZE 1.38 BY 2.7x2 ;
END garbled_number_1

MACRO garbled_form_1
  CLASS CORE ;
  SIZE 1.38 2.72 ;
END garbled_form_1

MACRO missing_size_1
  CLASS CORE ;
  ORIGIN 0 0 ;
END missing_size_1

MACRO zero_width_1
  CLASS CORE ;
  SIZE 0 BY 2.72 ;
END zero_width_1

END LIBRARY
