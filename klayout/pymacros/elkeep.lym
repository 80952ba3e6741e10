<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Elkeep library (PCells and cells)</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># Registers the library "Elkeep" when KLAYOUT_PATH holds this folder's parent:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout -e
# Macros share one __main__ namespace, so this one leaves no names there: the library is
# the package elkeep.pcells.library (under src/ of this checkout), with its own globals.
def _elkeep_register(here):
    import importlib
    import os
    import sys
    src = os.path.realpath(os.path.join(os.path.dirname(here), "..", "..", "src"))
    if src not in sys.path:
        sys.path.insert(0, src)
    importlib.import_module("elkeep.pcells.library").register()


_elkeep_register(__file__)
del _elkeep_register
</text>
</klayout-macro>
