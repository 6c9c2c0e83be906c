#include <ctype.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bus.h"

#define LINE_SIZE 64

void fatal(int status, const char *format, ...)
{
    va_list arguments;

    fprintf(stderr, "train: ");
    va_start(arguments, format);
    vfprintf(stderr, format, arguments);
    va_end(arguments);
    fputc('\n', stderr);
    exit(status);
}

// SEND AND WAIT
static void request(const char *line, char *answer)
{
    if (printf("%s\n", line) < 0 || fflush(stdout) != 0)
        fatal(EXIT_PROTOCOL, "cannot send '%s'", line);

    if (fgets(answer, LINE_SIZE, stdin) == NULL)
        fatal(EXIT_PROTOCOL, "no answer to '%s'", line);
    size_t length = strcspn(answer, "\n");
    if (answer[length] != '\n')
        fatal(EXIT_PROTOCOL, "answer to '%s' is too long or unterminated", line);
    answer[length] = '\0';
}

static int is_hex_word(const char *text)
{
    if (strlen(text) != 8)
        return 0;
    for (int k = 0; k < 8; k++)
        if (!isxdigit((unsigned char)text[k]))
            return 0;
    return 1;
}

// BUS REQUESTS
enum bus_answer bus_read(uint32_t address, uint32_t *data)
{
    char line[LINE_SIZE], answer[LINE_SIZE];

    snprintf(line, sizeof line, "R %02x", (unsigned)address);
    request(line, answer);
    if (strcmp(answer, "ERR") == 0)
        return BUS_SLAVE_ERROR;
    if (!is_hex_word(answer))
        fatal(EXIT_PROTOCOL, "answer '%s' to '%s' is not a 32-bit hex word", answer, line);
    *data = (uint32_t)strtoul(answer, NULL, 16);
    return BUS_OK;
}

enum bus_answer bus_write(uint32_t address, uint32_t data)
{
    char line[LINE_SIZE], answer[LINE_SIZE];

    snprintf(line, sizeof line, "W %02x %08x", (unsigned)address, (unsigned)data);
    request(line, answer);
    if (strcmp(answer, "ERR") == 0)
        return BUS_SLAVE_ERROR;
    if (strcmp(answer, "OK") != 0)
        fatal(EXIT_PROTOCOL, "answer '%s' to '%s' is neither OK nor ERR", answer, line);
    return BUS_OK;
}

void bus_idle(uint32_t words)
{
    char line[LINE_SIZE], answer[LINE_SIZE];

    snprintf(line, sizeof line, "I %u", (unsigned)words);
    request(line, answer);
    if (strcmp(answer, "OK") != 0)
        fatal(EXIT_PROTOCOL, "answer '%s' to '%s' is not OK", answer, line);
}

void report(const char *name, long value)
{
    if (printf("%s = %ld\n", name, value) < 0 || fflush(stdout) != 0)
        fatal(EXIT_PROTOCOL, "cannot report %s", name);
}
