* acvex test models
* ============================================================================
* fake_models.lib  empty model sections for the behavioural test cells
* ============================================================================

.lib tt
.endl tt
