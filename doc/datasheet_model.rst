.. This file is written by scripts/datasheet.py from build/signoff/talus; make datasheet writes it again.

The model bench of the timed clean-clone .ci/run of commit dc62270 gathered the model's inputs from block runs at each corner (model_inputs.json in build/signoff/talus/spec/model/CORNER) and compared the model's reading before trim with the reading of its own whole-channel transients at 0 and 70 C. The largest difference, model_error_c, is 0.050498 C at tt, 0.0015422 C at slow_cold, 0.05995 C at fast_hot, against at most 0.5 C. The figure below sets the model's nominal reading at each of the five temperatures, as the model bench printed it, against the channel bench's, which holds comparator (schematic), conv_bias (schematic), conv_network (schematic), conv_ota (schematic), filter_core (extracted by the project), level_down (schematic), level_up (schematic), phase_gen (schematic), ptat_core (extracted by the project), vddd_detect (schematic).

.. figure:: datasheet_model.png

   Nominal reading of the model less that of the channel bench before trim, at each corner, from the timed clean-clone .ci/run of commit dc62270. The model bench evaluates the model by talus.model on its inputs, and the channel bench runs on transistors. Drawn by scripts/datasheet.py.
