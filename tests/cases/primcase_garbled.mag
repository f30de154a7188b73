HEADER 600
BGNLIB 1 1 1 1 1 1
LIBNAME primcase
ENDLIB
