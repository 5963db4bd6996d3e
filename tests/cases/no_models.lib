* ----------------------------------------------------------------------------
* no_models.lib  empty model section for decks without transistors
* ----------------------------------------------------------------------------
.lib tt
.endl tt
