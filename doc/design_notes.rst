.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

=========================
indigo-vane design notes
=========================

Each note records a failure met while the macro was designed, with its cause and the fix. Figures
name the run that made them and whether they come from the schematic, an extracted layout or the
model.

