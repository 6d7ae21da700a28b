/* CPU seconds of the model bench's process, for symbols_per_cpu_s (tb/tb_model.sv).
   Verilator compiles this file as C++, so the DPI name is kept unmangled. */
#include <time.h>

#ifdef __cplusplus
extern "C"
#endif
double model_cpu_seconds(void) {
    struct timespec ts;
    clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &ts);
    return (double)ts.tv_sec + 1e-9 * (double)ts.tv_nsec;
}
