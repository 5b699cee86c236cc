# thumod xschem setup: the kit's symbols and settings, then the project's leaves
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/xschem
