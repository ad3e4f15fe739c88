# DIVIDE write lost right after reset

The first run of the logic bench wrote DIVIDE = 8 on the first reference edge after rst_n rose, and the cold start
then calibrated and locked at 600 MHz, so N stayed at 12. The register block is reset through the two-stage reset
synchroniser, which holds it for two more reference edges after rst_n rises, and a write on either edge is dropped
without a bad-write flag.

The synchroniser stays, because a release on the raw rst_n would leave every flip-flop with a recovery path from an
asynchronous pin. You must leave two reference edges after rst_n rises before the first register write. The bench
now waits three edges, and the cold start at N = 8 locks at 400.00 MHz (logic bench, model on the measured typical
parameter set).
