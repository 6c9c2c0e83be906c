#ifndef BUS_H
#define BUS_H

#include <stdint.h>

enum {
    EXIT_USAGE = 2,
    EXIT_PROTOCOL = 3,
};

enum bus_answer {
    BUS_OK,
    BUS_SLAVE_ERROR,
};

enum bus_answer bus_read(uint32_t address, uint32_t *data);
enum bus_answer bus_write(uint32_t address, uint32_t data);
void bus_idle(uint32_t words);
void report(const char *name, long value);
void fatal(int status, const char *format, ...);

#endif
