.. This file is written by scripts/datasheet.py from build/signoff/talus; make datasheet writes it again.

The model bench was not in the clean-clone CI run of commit 1320081: its run folder holds no spec/model folder. This datasheet therefore has no comparison of the model with the channel bench, and the model row stands as not measured in the table of electrical characteristics.
