Comparison signs in ngspice control lines
==========================================

Inside ``let`` and ``if``, ngspice reads ``>`` and ``<`` as output and input redirection, so a figure was silently
written to a file or voided. The decks use ``gt``, ``lt``, ``ge`` and ``le``. A related trap: a vector made with
``let`` belongs to the current plot and is gone after the next ``tran``, so search state in the vernier bench is
kept in ``set`` variables.
