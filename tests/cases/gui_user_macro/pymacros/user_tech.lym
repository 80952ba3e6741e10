<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>A user's macro with a top-level name the Elkeep library also uses (tests/test_12_gui.py)</description>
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
 <text># KLayout runs macros in one shared __main__ namespace; this folder comes after the Elkeep
# macro's on KLAYOUT_PATH, so the name is there after the library has loaded
tech = ""
</text>
</klayout-macro>
